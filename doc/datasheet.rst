Micropower universal biquad, datasheet
======================================

The macro is a 1 kHz, Q = 1 voltage-mode universal biquad on IHP SG13G2 for a wearable biopotential chip. Four differential difference current conveyors (DDCCs), two grounded rppd resistors and two grounded MIM capacitors give the LP, BP, HP, BS and AP responses, chosen by three mode pins. One production trim sets both resistors through five trim pins, so that the band-pass centre frequency stays within 3% of 1 kHz from 1.08 to 1.32 V and -20 to 85 C. A small trim calculator in sg13g2_stdcell turns the tester's one reading into the code.

Unless a figure says otherwise, it comes from ``make signoff`` at commit e7481db, whose three runs (``signoff/ddcc.toml``, ``signoff/ddcc_out.toml`` and ``signoff/biquad.toml``) each end in SIGNOFF PASS. Every analog block is simulated as transistors: both DDCC cells extracted from their layouts (capacitance only), the other blocks as schematics. Model figures are marked as such. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, rppd and MIM wcs) and fast (ff, 1.32 V, 85 C, rppd and MIM bcs).

Symbol and pins
---------------

``xschem/biquad.sym`` places the macro in an xschem schematic. Its netlist line carries the pins in the order of the ``biquad`` subcircuit and includes ``spice/biquad.spice``, which in turn needs the leaf cells' netlists (``make netlists``) and the DDCC's extracted netlist or schematic.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Direction
     - Range
     - Description
   * - vdd, vss
     - supply
     -
     - 1.08 to 1.32 V
     - core supply
   * - ibias
     - analog
     - in
     - 1 uA, pin at about 0.55 V
     - bias reference, current into the pin
   * - vin
     - analog
     - in
     - vdd/2 +- 150 mV, every mode
     - filter input, a DDCC gate behind a transmission gate
   * - vout
     - analog
     - out
     - vdd/2 +- 175 mV
     - filter output, DDCC3's x terminal, up to 2 pF
   * - vcm
     - analog
     - out
     - vdd/2
     - buffered mid-supply reference for the macro's own use, no external load
   * - m2, m1, m0
     - digital
     - in
     - 0 or vdd
     - mode select
   * - t4 .. t0
     - digital
     - in
     - 0 or vdd
     - resistor trim code, from trim_calc

Conditions
----------

Unless stated otherwise: vdd = 1.2 V, 27 C, typical process, ibias = 1 uA into the pin, vin fed through 10 kOhm from vdd/2 plus the signal, mode and trim pins driven through 1 kOhm, vout loaded with 2 pF, trim at the code that trim_calc computes for the part (tt reads code 13, slow code 2, fast code 27).

Transfer functions
------------------

With D(s) = s^2 + s w0/Q + w0^2, w0 = 1/sqrt(R1 R2 C1 C2) and Q = sqrt(R1 C1/(R2 C2)), where R1 = R2 = R0 (0.76 + 0.015484 code). Each error is the largest complex difference between the measured vout/vin and the ideal function from 100 Hz to 3 kHz, with f0 and Q fitted from the BP response at that corner and unity passband gain (response bench, AC at the trimmed code). The transient column is the whole circuit at tt through all five modes with live mode changes, two tones each (500 Hz and 1.5 kHz, 50 mV each), at code 13.

.. list-table::
   :header-rows: 1

   * - m[2:0]
     - Response
     - Transfer function
     - tt
     - slow
     - fast
     - transient, tt
   * - 000
     - LP
     - w0^2 / D(s)
     - 0.010
     - 0.013
     - 0.015
     - 0.005
   * - 001
     - BP
     - s (w0/Q) / D(s)
     - 0.010
     - 0.013
     - 0.013
     - 0.005
   * - 010
     - HP, inverting
     - -s^2 / D(s)
     - 0.021
     - 0.024
     - 0.019
     - 0.006
   * - 011
     - BS, inverting
     - -(s^2 + w0^2) / D(s)
     - 0.017
     - 0.020
     - 0.014
     - 0.005
   * - 1xx
     - AP, inverting
     - -(s^2 - s w0/Q + w0^2) / D(s)
     - 0.026
     - 0.026
     - 0.032
     - 0.008

The fitted centre frequency is 1002.1 Hz (tt), 1012.2 Hz (slow) and 995.5 Hz (fast), with Q of 1.005 to 1.008. AP, whose error is about twice that of BP, is worst just above the centre frequency (1.08 to 1.19 kHz), and HP and BS at the top of the band (3 kHz), where the output DDCC's own lag shows. The mode pins can change while the filter runs. The transient bench fits each mode from 3.5 ms after its change, and the lower panel of the plot shows the change from BP to HP.

.. image:: response_tt.png

.. image:: transient_modes.png

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners and, where stated, the mismatch samples. Every row of the specification is met, and so is every row of the project's own (LP and HP distortion at 150 mV, BP peak gain).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical (tt)
     - Maximum
     - Unit
     - Limit
   * - BP centre frequency after trim, error against 1 kHz, at -20, 27 and 85 C and 1.08, 1.2 and 1.32 V
     - -0.96
     - +0.21
     - +1.55
     - %
     - +-3
   * - Q, 10 mismatch samples at each corner
     - 1.002
     - 1.005
     - 1.010
     -
     - 0.9 to 1.1
   * - BP peak gain at the trimmed code, 10 mismatch samples at each corner
     - 0.996
     - 0.999
     - 1.003
     -
     - 0.994 to 1.006 (own row, without mismatch)
   * - THD, BP, 100 mV peak at 1 kHz about vdd/2
     - 0.009
     - 0.011
     - 0.024
     - %
     - <= 1
   * - THD, LP, 150 mV peak at 856 Hz about vdd/2, trimmed code
     - 0.038
     - 0.059
     - 0.093
     - %
     - <= 1 (own row)
   * - THD, HP, 150 mV peak at 856 Hz about vdd/2, trimmed code
     - 0.074
     - 0.108
     - 0.564
     - %
     - <= 1 (own row)
   * - LP output offset, 30 mismatch samples at tt (mean 0.84 mV, sigma 3.75 mV)
     - -10.4
     -
     - 12.1
     - mV, mean -+ 3 sigma
     - +-15
   * - Worst DDCC phase margin in place, at the trimmed code and codes 0 and 31, loop broken at xs by an inductor, which takes the xs gate's load off x, so DDCC1 and DDCC2 read high
     - 67.3
     - 70.5
     - 73.1
     - deg
     - >= 55
   * - Supply current, bias reference excluded
     -
     - 10.8
     -
     - uA
     - <= 40
   * - Start-up, supply ramp of 10 us from 0 V to within 1 mV of the final output
     - 1.60
     - 1.96
     - 2.33
     - ms
     - <= 5
   * - Output noise, BP, 10 Hz to 10 kHz, estimated from .noise
     - 135
     - 142
     - 151
     - uV rms
     - <= 60 (stretch, unmet)

The noise is an estimate from ngspice's .noise analysis. It misses the 60 uV stretch goal, and ``doc/design_notes.rst`` gives its analysis and its real limit, the input stages, x stages and copies of DDCC1 and DDCC2. Behaviour at the crossings of the specification's ranges (slow transistors with hot or best-case passives and the like) is recorded in ``doc/crossings.rst``, where every row is met (trimmed f0 within -1.22 and +1.54%, worst margin 66.9 deg by the same inductor break, response error at most 0.033, BP peak gain 0.996 to 1.003; ``make crossings`` at commit 7a588ad, whose circuit is that of e7481db), and trimming at the process limits of rppd and MIM in ``doc/wafer_limits.rst``.

.. image:: trim_f0.png

.. image:: mismatch.png

Every mode takes an input of 150 mV peak at Q = 1. LP and HP peak at 1.16 times the input at vout and at 1.47 times on n1 and n2, near 856 Hz, so a 150 mV input swings the y inputs and z outputs of DDCC1 and DDCC2 by about 220 mV, and the LP and HP rows above hold those modes below 1% at that swing. In BP, BS and AP the internal nodes swing less, and the design review rates those modes at 150 mV at Q = 1 (its finding 22). Of them only BP is measured, at 100 mV (THD row above). Distortion grows with amplitude. On the real-number model, whose input tables come from DC sweeps of the DDCC's closed loop at each corner, BP THD at 1 kHz reaches 1% at 474 mV peak at tt, 402 mV at slow and 481 mV at fast (``make model-thd`` at commit 7459d63, ``doc/model_records.rst``). At 100 mV the model reads 0.83, 0.40 and 0.69 times the transistors' THD at tt, slow and fast. Above 100 mV the curves are therefore an estimate from the model, and at slow the transistors' distortion is more than twice the model's.

.. image:: thd_amplitude.png

Trim
----

The part is trimmed once, on the tester, at 27 C and 1.2 V:

1. Reset trim_calc (rst_n low), which sets the trim register and the trim pins to code 13.
2. Apply a sine of small amplitude at 1 kHz about vdd/2 in BP (m[2:0] = 001) and measure the phase of vout against vin.
3. Write the phase to phase[11:0] (two's complement, 1/16 deg per LSB) and pulse start for one clock cycle. busy is high for five cycles while trim_calc searches its 31 thresholds, and the code is then in the register and on the trim pins.
4. Read the code back (trim[4:0]) and clipped. Store the code in the host chip's non-volatile memory.

A positive phase asks for a larger code. If the reading lies beyond the trim range, the code stops at 0 or 31 and clipped is set. The thresholds sit at the geometric means of neighbouring codes for Q = 1, aim at 1.002 kHz to centre the rppd drift over temperature, and include the BP phase at the centre frequency of the typical run (-0.55 deg, from the response bench at tt). They are generated by ``tools/trim_thresholds.py`` into ``rtl/trim_thresholds.svh``.

The trim register is volatile. After every reset and power-up the host must write the stored code back through load (code_in[4:0] with a one-cycle pulse of load, clock running). Until it does, the filter runs at code 13, where f0 can be up to about 28% off on a wafer at the process limits.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - tester clock, 20 MHz at most
   * - rst_n
     - in
     - asynchronous reset, active low, sets trim to 13 and clears busy and clipped
   * - phase[11:0]
     - in
     - BP phase at 1 kHz at code 13, two's complement, 1/16 deg per LSB
   * - start
     - in
     - one-cycle pulse, computes a code from phase; ignored while busy
   * - load
     - in
     - one-cycle pulse, writes code_in into the register and clears clipped; ignored while busy
   * - code_in[4:0]
     - in
     - code written directly by the host
   * - trim[4:0]
     - out
     - trim register, to the macro's trim pins
   * - busy
     - out
     - high for the five cycles of a search
   * - clipped
     - out
     - the phase lay beyond the trim range, so the code stopped at 0 or 31

Each code step changes both resistors by 1.5484% of R0, about 1.6% of f0 at code 13. The typical corner trims to code 13, slow to 2 and fast to 27. The trim range of +-24% covers the rppd sheet resistance, the rppd line width and the MIM capacitance at their process limits in quadrature. The linear worst case, all three at their limits in the same direction, lies just beyond it. The eight wafers of ``make wafer-limits`` read from -26.97 to +27.52 deg at code 13, 0.36 deg more than the range (-26.69 to +27.44 deg), so the two wafers with all three quantities high or all three low clip at code 0 and code 31. They still trim to -0.91 and +0.92%, and all eight to within -0.91 and +1.25% of 1 kHz at 27 C and 1.2 V (``make wafer-limits`` at commit 7459d63, ``doc/wafer_limits.rst``, DDCC cells extracted). The project holds no wafer clipped as a row of its own, and this miss is listed in ``signoff/pending``. The model, whose line ends and MIM perimeter follow the scale parameters too, also clips those two wafers and trims them to within 0.86% of 1 kHz (logic bench of the sign-off run, model). Over 240 wafers drawn on the model with the process limits of rppd and MIM at 3 sigma (a normal distribution assumed, fixed seed), every wafer trims to within -0.65 and +1.13% of 1 kHz at 27 C and 1.2 V, with codes 7 to 24 and none clipped, and the upper bound of the loss rate at 95% confidence is 1.2% (``make model-yield`` at commit 7a588ad, whose circuit is that of e7481db, ``doc/model_records.rst``). Its check wafer agrees with the extracted transistors in code and within 0.11% in f0. The model leaves out the spread of the DDCC and the drift after trim.

.. image:: trim_yield.png

trim_calc is hardened through the kit's stock OpenROAD flow by ``flow/trim_calc.sh`` (sg13g2_stdcell, 351 cells, 4,304 um2 of cells on a die of 115 by 115 um). With a 5% derate, its worst setup slack is 37.2 ns at the slow corner (1.08 V, 125 C) and its worst hold slack 0.13 ns at the fast corner (1.32 V, -40 C), and detailed routing leaves no violation. Inputs are constrained at 10 ns before and 0 ns after the clock edge, outputs at 10 ns into 20 fF, and rst_n is timed for recovery and removal. The self-checking testbench of trim_calc against the real-number model (``benches/logic_tb.sv``) passes all of its 100 checks: reset, the search over 15 wafers of rppd sheet resistance, line width and MIM capacitance with the model's centre frequency after trim within -0.84 and +0.86% of 1 kHz, every threshold and both ends of the range, reload through load after a reset, start while busy, two starts back to back, and the readings +90 deg, -90 deg, 0x800 and 0x7FF. The Icarus reset test finds no output bit unknown after reset.

Real-number model
-----------------

``model/biquad_rnm.sv`` is a real-number SystemVerilog model of the macro for chip-level benches, with real-valued ports named as the macro's pins (vdd, vss, ibias, vin, vout, vcm) and logic mode[2:0] and trim[4:0]. It runs in Verilator 5 (``verilator --binary --timing`` with the files of ``model/biquad_rnm.f``). It integrates the state equations of the four DDCCs, the two rppd lines as twelve RC sections each with the trim law, and the two capacitors, at a fixed step of 10 ns. Each DDCC is its closed loop with tracking gains, bandwidth, an x output impedance, the large-signal transfer from y1 - y2 and from y3 as tables from DC sweeps of its closed loop, and in DDCC1 and DDCC2 the z copy of the line current and of the current into the Miller capacitance and the x node, delayed by tau_z of z_lowpass at the code in use. Its defaults (``model/biquad_rnm_typical.sv``) are the block runs at tt, written by ``make model-defaults``. The parameters RPPD_SCALE, BODY_SCALE and MIM_SCALE move a part across the process spread of rppd and MIM.

The model bench measures every parameter from block runs at the corner, runs the model, and compares it with the transistors at the same corner and code 13 in BP:

.. list-table::
   :header-rows: 1

   * - Corner
     - f0, model (Hz)
     - f0, transistors (Hz)
     - f0 error (%)
     - Peak gain, model
     - Peak gain, transistors
     - Gain error (%)
     - Phase at 1 kHz, model minus transistors (deg)
   * - tt
     - 1002.27
     - 1002.06
     - +0.021
     - 0.9998
     - 0.9987
     - +0.117
     - +0.001
   * - slow
     - 836.10
     - 835.92
     - +0.021
     - 1.0056
     - 1.0045
     - +0.107
     - -0.021
   * - fast
     - 1216.63
     - 1215.81
     - +0.067
     - 0.9975
     - 0.9954
     - +0.210
     - +0.057

The specification allows 2% for both. The mode muxes are ideal in the model, the loop bandwidths follow RPPD_SCALE and MIM_SCALE by assumption rather than by a block run, and the model holds the DDCC parameters of one corner and temperature at a time.

DDCC layout
-----------

Two DDCC cells are drawn by one Magic script, ``layout/ddcc.tcl``, which reads every width, length, finger count, resistor length and the Miller capacitor from the cell's netlist (``build/xschem/ddcc.spice`` or ``build/xschem/ddcc_out.spice``). ddcc (DDCC1 and DDCC2) is 578 by 332 um, and ddcc_out (DDCC3 and DDCC4) 697 by 335 um. Devices with several fingers are drawn as parallel single-finger instances. A matched group is placed common-centroid: its first half takes the fingers of its devices in turn, and its second half mirrors the first. The rows, from the bottom of the cell, hold the devices below, left to right. Where the cells differ, the table gives ddcc first and ddcc_out second (A and B name two devices of a group).

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, left to right
   * - Matched resistors
     - dummy, R12A, R34A, R34B, R12B, dummy, RT1 to RT4, RB1, RB2, RB4, RCS, dummy. The four halves of R12 and R34 are serpentines of 41 fingers of 97.99 um in ddcc and of 10 fingers of 100.45 um in ddcc_out
   * - Tail and bias sinks
     - dummy, MT1 to MT4, MB1, MB2, MB4, MCS, dummy
   * - x stage sinks
     - MXN, MZN and MX1 in unit fingers of 2 um, stacked in two rows, each between dummies. ddcc (two units each): x z r below, r z x above. ddcc_out (MXN and MZN four units, MX1 two): x z r x z below, z x r z x above
   * - Self-cascode tops
     - dummy, MXNC, MZNC and MX1C in the order of the sinks (ddcc: x z r four times, then r z x four times; ddcc_out: x z r x z z x r z x), dummy
   * - Mirror
     - dummy, MN2, MN1, then MN4 and MN3 as A B B A in ddcc and A B A B B A B A in ddcc_out, dummy
   * - Input pairs
     - dummy, M1 and M2, then M3 and M4, each pair as A B repeated and mirrored (16 fingers a pair in ddcc, 8 in ddcc_out), dummy
   * - Mirror, fold and supply resistors
     - dummy, RN1, RN2, RF1, RF2, RB3, RB5, RCP, dummy
   * - Fold sources
     - ddcc: dummy, two fingers of MB3, MF1 and MF2 as A B four times and B A four times, two fingers of MB3, dummy. ddcc_out: dummy, MF1 and MF2 in the same order, MB3, dummy
   * - Cascodes and x stage sources
     - dummy, MC1, MC2, MB5, MCP, dummy, MXP and MZP (side by side in ddcc, A B B A in ddcc_out), dummy, MXPC, MZPC, dummy

The x stage sinks, the self-cascode tops, the mirror and the input pairs share one row inside a substrate ring, with the links of the high-impedance nets between the mirror and the pairs. Each of cc, nb, fa and fb has a bias link beside it, 2 um away. The Miller capacitor (6 by 6 um in ddcc, 24 by 24 um in ddcc_out) lies left of the p-channel block, whose well ring has a tie between its two rows. Each resistor dummy is two fingers as long as those of its neighbour. A dummy transistor has the width of its neighbour and its length, up to 8 um.

Every dummy, ring and tie is on its rail in metal. The gate, drain and source of a MOS dummy are strapped in metal 1 to the ring of its row (vss for n-channel, vdd for p-channel), both ends of a resistor dummy join a metal 2 vss track that meets the outer substrate ring, and the inner rings overlap the outer ring.

In ``make signoff`` at commit e7481db, the kit's KLayout DRC deck finds no error in either cell, LVS matches each layout to its schematic, and the planted fault of ddcc is caught. Extracted, ddcc alone in DDCC1's role (into its line at code 13 and its z low-pass) reads a phase margin of 72.3 deg (fast) to 76.7 deg, and ddcc_out alone in DDCC3's role, into 2 pF, 68.5 deg (fast) to 77.6 deg. ``make layout-rules`` at commit 7a588ad, whose layout is that of e7481db, finds no LU.b or wide-line spacing violation in either cell, and ``make floating-nets`` no floating net in either extraction. The 24 nets of each cell that are joined only to capacitance are the bodies of its 24 rppd resistors (see the design notes).

.. image:: ddcc_layout.png

.. image:: ddcc_out_layout.png
