Micropower universal biquad, datasheet
======================================

The macro is a 1 kHz, Q = 1 voltage-mode universal biquad on IHP SG13G2 for a wearable biopotential chip. Four differential difference current conveyors (DDCCs), two grounded rppd resistors and two grounded MIM capacitors give the LP, BP, HP, BS and AP responses, chosen by three mode pins. One production trim sets both resistors through five trim pins, so that the band-pass centre frequency stays within 3% of 1 kHz from 1.08 to 1.32 V and -20 to 85 C. A small trim calculator in sg13g2_stdcell turns the tester's one reading into the code.

Unless a figure says otherwise, it comes from ``signoff run signoff/biquad.toml`` at commit ea566e3, with every analog block as transistors: the DDCC extracted from its layout (capacitance only), the other blocks as schematics. Model figures are marked as such. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, rppd and MIM wcs) and fast (ff, 1.32 V, 85 C, rppd and MIM bcs).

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
     - vdd/2 +- 150 mV
     - filter input, a DDCC gate behind a transmission gate
   * - vout
     - analog
     - out
     - vdd/2 +- 150 mV
     - filter output, DDCC3's x terminal, up to 2 pF
   * - vcm
     - analog
     - out
     - vdd/2
     - buffered mid-supply reference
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
     - 0.005
     - 0.012
     - 0.008
     - 0.008
   * - 001
     - BP
     - s (w0/Q) / D(s)
     - 0.016
     - 0.018
     - 0.014
     - 0.007
   * - 010
     - HP, inverting
     - -s^2 / D(s)
     - 0.036
     - 0.044
     - 0.030
     - 0.016
   * - 011
     - BS, inverting
     - -(s^2 + w0^2) / D(s)
     - 0.034
     - 0.038
     - 0.027
     - 0.018
   * - 1xx
     - AP, inverting
     - -(s^2 - s w0/Q + w0^2) / D(s)
     - 0.038
     - 0.043
     - 0.035
     - 0.020

The fitted centre frequency is 1003.6 Hz (tt), 1014.9 Hz (slow) and 996.6 Hz (fast), with Q of 0.992 to 0.995. The largest errors lie at the top of the band (3 kHz) in the modes with a passband there, where the output DDCC's own lag shows. The mode pins can change while the filter runs. The transient bench fits each mode from 3.5 ms after its change, and the lower panel of the plot shows the change from BP to HP.

.. image:: response_tt.png

.. image:: transient_modes.png

Electrical characteristics
--------------------------

Minimum and maximum are over the three corners and, where stated, the mismatch samples. Every row of the specification is met.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical (tt)
     - Maximum
     - Unit
     - Specification
   * - BP centre frequency after trim, error against 1 kHz, at -20, 27 and 85 C and 1.08, 1.2 and 1.32 V
     - -0.75
     - +0.36
     - +1.71
     - %
     - +-3
   * - Q, 10 mismatch samples at each corner
     - 0.991
     - 0.992
     - 0.996
     -
     - 0.9 to 1.1
   * - BP peak gain at the trimmed code, 10 mismatch samples at each corner
     - 0.988
     - 0.988
     - 0.992
     -
     -
   * - THD, BP, 100 mV peak at 1 kHz about vdd/2
     - 0.012
     - 0.017
     - 0.035
     - %
     - <= 1
   * - LP output offset, 30 mismatch samples at tt (mean 1.8 mV, sigma 3.1 mV)
     - -7.4
     -
     - 11.0
     - mV, mean -+ 3 sigma
     - +-15
   * - Worst DDCC phase margin in place, at the trimmed code and codes 0 and 31
     - 58.3
     - 59.8
     - 62.5
     - deg
     - >= 55
   * - Supply current, bias reference excluded
     -
     - 6.9
     -
     - uA
     - <= 40
   * - Start-up, supply ramp of 10 us from 0 V to within 1 mV of the final output
     - 1.60
     - 1.90
     - 2.16
     - ms
     - <= 5
   * - Output noise, BP, 10 Hz to 10 kHz, estimated from .noise
     - 146
     - 156
     - 168
     - uV rms
     - <= 60 (stretch, unmet)

The noise is an estimate from ngspice's .noise analysis. It misses the 60 uV stretch goal, and ``doc/design_notes.rst`` gives its analysis. Behaviour at the crossings of the specification's ranges (slow transistors with hot or best-case passives and the like) is recorded in ``doc/crossings.rst``, and trimming at the process limits of rppd and MIM in ``doc/wafer_limits.rst``.

.. image:: trim_f0.png

.. image:: mismatch.png

Distortion grows with amplitude. On the real-number model, whose input tables come from DC sweeps of the DDCC's closed loop at each corner, BP THD at 1 kHz reaches 1% at 225 mV peak at slow and 418 mV at fast, and stays below 0.73% up to 500 mV at tt (``make model-thd`` at commit 7d8a9ff, ``doc/model_records.rst``). At 100 mV the model reads 0.92, 0.57 and 0.87 times the transistors' THD at tt, slow and fast, so above 100 mV the curves are an estimate from the model, and at slow the transistors' distortion is higher than the model's.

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

Each code step changes both resistors by 1.5484% of R0, about 1.6% of f0 at code 13. The typical corner trims to code 13, slow to 2 and fast to 27. The trim range of +-24% covers the rppd sheet resistance, the rppd line width and the MIM capacitance at their process limits in quadrature. With all three at their limits in the same direction, the eight wafers of ``make wafer-limits`` read from -26.64 to +27.45 deg at code 13, within a sixtieth of a degree of the ends of the range (-26.69 and +27.44 deg), and none clips (``make wafer-limits`` at commit 7d719ec, ``doc/wafer_limits.rst``, DDCC extracted). The model, whose line ends and MIM perimeter follow the scale parameters too, reads those two extreme wafers 2 and 4 LSB beyond the range, so they clip there, and still trim to within 0.9% of 1 kHz (logic bench of the sign-off run, model). The linear worst case of the process limits therefore lies at the end of the trim range. Over 240 wafers drawn with the limits at 3 sigma, none clips and every one trims to within -0.60 and +1.22% at 27 C and 1.2 V (``make model-yield``, ``doc/model_records.rst``, model).

.. image:: trim_yield.png

trim_calc is hardened through the kit's stock OpenROAD flow by ``flow/trim_calc.sh`` (sg13g2_stdcell, 351 cells, 4,304 um2 of cells on a die of 115 by 115 um). With a 5% derate, its worst setup slack is 37.2 ns at the slow corner (1.08 V, 125 C) and its worst hold slack 0.13 ns at the fast corner (1.32 V, -40 C), and detailed routing leaves no violation. Inputs are constrained at 10 ns before and 0 ns after the clock edge, outputs at 10 ns into 20 fF, and rst_n is timed for recovery and removal. The self-checking testbench of trim_calc against the real-number model (``benches/logic_tb.sv``) passes all of its 100 checks: reset, the search over 15 wafers of rppd sheet resistance, line width and MIM capacitance with the model's centre frequency after trim within -0.66 and +0.90% of 1 kHz, every threshold and both ends of the range, reload through load after a reset, start while busy, two starts back to back, and the readings +90 deg, -90 deg, 0x800 and 0x7FF. The Icarus reset test finds no output bit unknown after reset.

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
     - 1002.94
     - 1003.60
     - -0.066
     - 0.9884
     - 0.9880
     - +0.041
     - -0.093
   * - slow
     - 837.17
     - 837.83
     - -0.079
     - 0.9898
     - 0.9894
     - +0.045
     - -0.094
   * - fast
     - 1218.08
     - 1218.03
     - +0.004
     - 0.9896
     - 0.9892
     - +0.041
     - -0.057

The specification allows 2% for both. The mode muxes are ideal in the model, the loop bandwidths follow RPPD_SCALE and MIM_SCALE by assumption rather than by a block run, and the model holds the DDCC parameters of one corner and temperature at a time.

DDCC layout
-----------

One DDCC cell, 361 by 327 um, serves all four roles. It is drawn by ``layout/ddcc.tcl``, which reads every width, length, finger count, resistor length and the Miller capacitor from the cell's netlist (``build/xschem/ddcc.spice``), so the same script draws ddcc_out from its own netlist. Devices with several fingers are drawn as parallel single-finger instances. The rows, from the bottom of the cell, are placed as follows.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, left to right
   * - Matched resistors
     - dummy, R12A, R34A, R34B, R12B, dummy, RT1 to RT4, RB1, RB2, RB4, RCS, dummy
   * - Tail and bias sinks
     - dummy, MT1 to MT4, MB1, MB2, MB4, MCS, dummy
   * - x stage sinks
     - MXN, MZN and MX1 in two fingers each, stacked common-centroid: dummy, x, z, r, dummy below and dummy, r, z, x, dummy above
   * - Self-cascode tops
     - dummy, MXNC, MZNC, MX1C, MX1C, MZNC, MXNC, dummy
   * - Mirror
     - dummy, MN2, MN1, MN4, MN3, MN3, MN4, dummy
   * - Input pairs
     - dummy, M1, M2, M2, M1, M3, M4, M4, M3, dummy
   * - Mirror, fold and supply resistors
     - dummy, RN1, RN2, RF1, RF2, RB3, RB5, RCP, dummy
   * - Fold sources
     - dummy, MB3, MF1 and MF2 interleaved as ABBA four times, MB3, dummy
   * - Cascodes and x stage sources
     - dummy, MC1, MC2, MB5, MCP, dummy, MXP, MZP, MZP, MXP, dummy, MXPC, MZPC, dummy

The x stage sinks, the self-cascode tops, the mirror and the input pairs share one row inside a substrate ring, with the links of the high-impedance nets between the mirror and the pairs. Each of cc, nb, fa and fb has a bias link beside it, 2 um away. The Miller capacitor lies left of the p-channel block, whose well ring has a tie between its two rows. Each half of R12 and R34 is a serpentine of 41 fingers of 97.98 um, and each resistor dummy is two fingers as long as those of its neighbour. A dummy transistor has the width of its neighbour and its length, up to 8 um.

Every dummy, ring and tie is on its rail in metal. The gate, drain and source of a MOS dummy are strapped in metal 1 to the ring of its row (vss for n-channel, vdd for p-channel), both ends of a resistor dummy join a metal 2 vss track that meets the outer substrate ring, and the inner rings overlap the outer ring.

``signoff run signoff/ddcc.toml -j 2`` at commit 7f6f4f4 finds no error in the kit's KLayout DRC deck, matches the layout to the schematic, catches the planted fault, and reads a phase margin of 58.8 deg (fast) to 73.6 deg (slow) for the extracted cell alone in DDCC3's role, into 2 pF. ``make layout-rules`` at the same commit finds no LU.b or wide-line spacing violation. ``make floating-nets`` finds no floating net in the extraction. Its 24 nets joined only to capacitance are the bodies of the 24 rppd resistors (see the design notes). The filter figures earlier in this datasheet come from the run at commit ea566e3 on the previous layout. With this layout, the stability bench alone (``signoff sim signoff/biquad.toml stability``) reads a worst margin of 56.3 deg at fast and 57.5 deg at tt (DDCC2 at code 0 at both), and it was not run at slow.

.. image:: ddcc_layout.png
