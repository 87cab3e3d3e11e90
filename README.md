# Micropower universal biquad

A hard macro for IHP SG13G2: a 1 kHz, Q = 1 voltage-mode universal biquad for a wearable biopotential chip. Three differential difference current conveyors (DDCCs) with two grounded rppd resistors and two grounded MIM capacitors give LP, BP, HP, BS and AP responses, selected by CMOS transmission gates. A fourth DDCC buffers the mid-supply reference. A 5-bit code scales both resistors together over +-24%, and a small trim calculator turns one tester reading (the BP phase at 1 kHz) into that code, so that the band-pass centre frequency stays within +-3% of 1 kHz from 1.08 to 1.32 V and -20 to 85 C.

Every analog block is at transistor level as a drawn xschem schematic, and the filter works through all five modes at every corner. Both flavours of the DDCC are drawn in Magic by one script (`layout/ddcc.tcl`, built by `make layout`) and signed off alone (`signoff/ddcc.toml` and `signoff/ddcc_out.toml`: DRC, LVS, extraction and the margin in their roles), and every bench of the filter simulates them as extracted from their layouts. A real-number SystemVerilog model (`model/`) takes its parameters from block runs at each corner and agrees with the transistors within 0.07% in f0 and 0.21% in BP peak gain. The trim calculator (`rtl/trim_calc.sv`) is checked against that model by a self-checking testbench, passes a reset test in Icarus, and goes through the kit's stock OpenROAD flow (`flow/trim_calc.sh`).

```
            v1 v2 v3 v4  <- amux2 x4 (vin, vcm or n1), mode_decoder from m[2:0]
             |  |  |  |
  vin --+--[DDCC1]--x1--R1 (trim_res)--vcm     DDCC3: n1 - v3 + v4 --> vout
        |   cc1 --z_lowpass--> za1 (z copy gate)
        |          z1 --> n1 --C1-- vss
        +--[DDCC2]--x2--R2 (trim_res)--vcm     DDCC4: vcm_divider --> vcm
            cc2 --z_lowpass--> za2             bias: ibias --> ib[4:1], ibx[4:1]
                   z2 --> n2 --C2-- vss
```

Each DDCC gives Vx = Vy1 - Vy2 + Vy3 and Iz = Ix, so n1 = (s v1/(R1 C1) + v2/(R1 R2 C1 C2)) / D(s) and vout = n1 - v3 + v4, with D(s) = s^2 + s/(R1 C1) + 1/(R1 R2 C1 C2). The circuit follows the first filter of "Voltage-Mode Multifunction Biquadratic Filters Using New Ultra-Low-Power Differential Difference Current Conveyors" (Radioengineering, Section 2).

The rppd body makes the current of each filter resistor lead its voltage, and the Miller capacitance of the DDCC adds a lead of its own to the current that z copies. DDCC1 and DDCC2 cancel both by driving the gate of their z copy through z_lowpass, a resistor Rg from the x device's gate to the copy's gate and a MIM bank Cg from there to vdd, both switched by the trim bits so that the lag follows the trimmed line. Each DDCC input pair has its transconductance set by rppd between split tails, so the two pairs of a DDCC match as resistors do. The x stage and its copy sit on source resistors outside the cell (ports px, pz, nx, nz and nr) in DDCC1 and DDCC2, with drops of 45 mV on the PMOS halves and 80 mV on the NMOS halves, which keeps the copy error at 0.38 nA sigma and lets the y inputs and z outputs swing vcm +- 225 mV, so that every mode takes 150 mV peak. DDCC3 and DDCC4 are ddcc_out, the same circuit with a quarter of the pair resistance, four times the input-stage current and the x stage at twice ibx, because neither drives an 8 MOhm line and DDCC3 needs 150 kHz into 2 pF; their unused copies are held off and their source ports are at the rails. The causes of each change and the failures met on the way are in doc/design_notes.rst; doc/design_review.rst holds the reviews of the plan. doc/datasheet.rst has the pins, the transfer functions and the main curves.

## Results

All figures are from `make signoff` at commit e7481db, whose three runs (`signoff/ddcc.toml`, `signoff/ddcc_out.toml` and `signoff/biquad.toml`) each end in SIGNOFF PASS, every analog block as transistors: both DDCC cells extracted from their layouts (capacitance only), the other blocks as schematics. The circuit has not changed since that commit. The model rows compare the model with those transistors, and the logic rows come from the RTL and its routed layout. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, res and cap wcs) and fast (ff, 1.32 V, 85 C, res and cap bcs). Rows marked own are the project's, held as the locked ones are.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| response, worst complex error of the five modes (AC, trimmed code) | <= 0.05 | 0.032 | fast | met |
| transient_tt, whole circuit through all five modes with live mode changes | <= 0.05 | 0.008 | tt | met |
| f0_trimmed, BP centre frequency after trim, 9 points a corner | +-3% | -0.96 to +1.55% | over the three corners | met |
| q, 10 mismatch samples a corner | 0.9 to 1.1 | 1.002 to 1.011 | over the 30 samples | met |
| thd, BP at 100 mV peak, 1 kHz | <= 1% | 0.024% | slow | met |
| thd_lp (own), LP at 150 mV peak, 856 Hz, trimmed code | <= 1% | 0.093% | slow | met |
| thd_hp (own), HP at 150 mV peak, 856 Hz, trimmed code | <= 1% | 0.564% | slow | met |
| bp_peak_gain (own), BP peak gain at the trimmed code | 1 +- 0.006 | 0.9987 to 1.0020 | slow | met |
| lp_offset, 30 mismatch samples, mean and 3 sigma | +-15 mV | 12.1 mV | tt | met |
| phase_margin, each DDCC loop in place, trimmed code and codes 0 and 31, broken at xs by an inductor, which takes the xs gate's load off x, so DDCC1 and DDCC2 read high | >= 55 deg | 67.3 deg | fast | met |
| supply_current, bias reference excluded | <= 40 uA | 10.8 uA | tt | met |
| startup, supply ramp from 0 V to within 1 mV | <= 5 ms | 2.33 ms | slow | met |
| model_f0, model BP centre frequency against the transistors, code 13 | +-2% | +0.021 to +0.067% | fast | met |
| model_gain, model BP peak gain against the transistors, code 13 | +-2% | +0.107 to +0.210% | fast | met |
| logic_bench, failed checks of trim_calc against the model (100 checks, 15 wafers) | 0 | 0 | | met |
| logic_reset, output bits unknown after reset in Icarus | 0 | 0 | | met |
| logic_slack, worst setup or hold slack of the routed trim_calc, slow and fast, 5% derate | >= 0 ns | 0.130 ns | fast, hold | met |
| logic_route, violations after detailed routing | 0 | 0 | | met |
| noise, BP 10 Hz to 10 kHz (stretch, estimated from .noise) | <= 60 uV | 151 uV (135 to 151) | fast | missed, listed out of reach, gates nothing |
| ddcc.toml: phase margin of the extracted ddcc alone in DDCC1's role, into its line | >= 55 deg | 72.3 deg | fast | met, with zero DRC errors and an LVS match |
| ddcc_out.toml: phase margin of the extracted ddcc_out alone in DDCC3's role, into 2 pF | >= 55 deg | 68.5 deg | fast | met, with zero DRC errors and an LVS match |

Runs kept out of CI are recorded in doc/, with the filter benches on the extracted DDCC cells. `make crossings` runs every block bench and the q, stability, response and trim benches at the six corner crossings that the specification's ranges allow (doc/crossings.rst): at commit 7a588ad, whose circuit is that of e7481db, every row is met there, with the trimmed f0 within -1.22 and +1.54%, Q of 1.003 to 1.009, a phase margin of at least 66.9 deg by the same inductor break, a response error of at most 0.033 and a BP peak gain of 0.996 to 1.003. `make wafer-limits` trims eight wafers with rppd and MIM at their process limits (doc/wafer_limits.rst, at commit 7459d63, whose circuit is that of e7481db): all eight trim to within -0.91 and +1.25% of 1 kHz, but the two wafers with all three quantities at their limits in the same direction read 0.36 deg beyond the trim range and clip at code 0 and code 31, a miss of the project's own wafer_clipped row that is listed in `signoff/pending` with its three attempts. Two records run on the real-number model, each checked against the transistors at one point (doc/model_records.rst): `make model-thd` at commit 7459d63 finds BP THD of 1% at 474, 402 and 481 mV peak at tt, slow and fast on the model, which reads 0.40 to 0.83 times the transistors' THD at 100 mV, and `make model-yield` at commit 7a588ad trims 240 wafers drawn with the process limits at 3 sigma, all within -0.65 and +1.13% of 1 kHz at 27 C and 1.2 V and none clipped. `make ddcc-mismatch` at commit e7481db runs 30 fixed-seed mismatch samples of each DDCC flavour at tt on the schematic (doc/design_notes.rst, section DDCC budgets): input offset sigma 1.65 and 2.02 mV, copy error 0.38 nA sigma, Gm ratio of the two pairs 0.075 and 0.095% sigma, x-stage gm 0.56 uS, which misses the plan's 1 uS and is listed in `signoff/pending`. `make layout-rules` and `make floating-nets` at commit 7a588ad, whose layout is that of e7481db, find no violation of the own layout rules in either drawn cell and no floating net in either extraction.

## Sign-off

The project needs `signoff`, the sign-off command installed on the team's machines (`signoff help`). It judges every row of the specification from the project's own benches at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`, which every run prints. `signoff/biquad.limits.toml` is the locked copy of the specification's limits and is never edited.

## Use

On a machine with the chip tools (ngspice 45, xschem, Magic, Icarus Verilog, Verilator 5, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy and matplotlib (which `.ci/run` installs when they are missing), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`), two commands do everything from a fresh clone:

    make demo          # the whole filter at tt: trims it, prints a table of its five modes and plots them
    bash .ci/run       # installs what is missing, then the unit tests and the whole sign-off run

`make demo` builds the netlists and both DDCC layouts, runs the response bench at tt on the extracted DDCC cells at the code that the trim calculator picks, and prints each mode's centre frequency, Q, peak or notch gain and worst complex error against its ideal function. f0, Q and gain are read from each mode's own response, and the error is taken against the ideal with the band-pass f0 and Q, as in the response row. It writes the plot of the five responses to build/demo/response_tt.png. `make test` is the test command that `.ci/run` calls: unit tests of the project's own measurements, generators and wrappers, the project's own checks of the latch-up tie distance (LU.b) and the wide-line spacing rules on both drawn DDCC cells (`tools/layout_rules.py`) and of nets in their extractions joined to nothing but capacitors (`tools/floating_nets.py`), then `signoff run` on `signoff/ddcc.toml`, `signoff/ddcc_out.toml` and `signoff/biquad.toml`. `make cell-benches` runs the block bench of every leaf cell at three corners, both DDCC flavours among them in their roles (pair Gm, offset, copy error and headroom over the input range, z transfer, loop margin and bandwidth, z output resistance and noise), and `make ddcc-mismatch` runs both flavours over 30 fixed-seed mismatch samples at tt. A whole sign-off run (`make signoff`, all three configurations) took 21 minutes on 8 cores at commit e7481db, and `bash .ci/run` on a fresh clone of commit 53dda04 took 17 minutes, `make demo` and `make test` included. `make model-defaults` writes the model's typical parameters from the model bench at tt, and `make crossings`, `make wafer-limits`, `make model-thd` and `make model-yield` run the records kept out of CI.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 1 uA reference current into the pin (an NMOS diode, about 0.55 V) |
| vin | in | signal around vdd/2, +-150 mV in every mode |
| vout | out | filter output (DDCC3's x terminal), vdd/2 +- 175 mV, up to 2 pF load |
| vcm | out | buffered vdd/2 for the macro's own use, no external load |
| m2, m1, m0 | in | mode: 000 LP, 001 BP, 010 HP, 011 BS, 1xx AP |
| t4 .. t0 | in | trim code, from trim_calc |

## Trim

The tester applies code 13, measures the BP phase at 1 kHz at 27 C and 1.2 V, and gives it to trim_calc (rtl/trim_calc.sv), which searches a table of 31 phase thresholds in five clock cycles and writes the code into its register. The thresholds are generated by tools/trim_thresholds.py, aim at 1.002 kHz, and take as offset the BP phase at the centre frequency of the typical transistor run, recorded in the Makefile.

The trim register is volatile and resets to 13. The tester must read the trimmed code back and store it in the non-volatile memory of the host chip, and the host must write it back through load, with the clock running, after every reset and power-up. Until it does, the filter runs at code 13.

| Port | Direction | Description |
|---|---|---|
| clk | in | tester clock, 20 MHz at most |
| rst_n | in | asynchronous reset, active low, sets trim to 13 |
| phase[11:0] | in | BP phase at 1 kHz, two's complement, 1/16 deg per LSB |
| start | in | one-cycle pulse, computes a code from phase |
| load | in | one-cycle pulse, writes code_in into the register |
| code_in[4:0] | in | code written directly by the tester |
| trim[4:0] | out | trim register, to the macro's trim pins |
| busy | out | high while a code is computed |
| clipped | out | the phase lay beyond the trim range, so the code stopped at 0 or 31 |

## Repository

| Path | Content |
|---|---|
| xschem/*.sch | the leaf cells, drawn in xschem with the reason for each size beside its device |
| xschem/trim_res.py, xschem/z_lowpass.py | scripts that type out the two regular cells, trim_res.sch and z_lowpass.sch, with xschem/drawing.py |
| spice/biquad.spice | the top level in SPICE |
| layout/ | the Magic Tcl script that draws both DDCC cells, each from the sizes in its netlist |
| xschem/biquad.sym | symbol of the macro for an integrator's schematic, its netlist including spice/biquad.spice |
| rtl/ | trim_calc and its generated threshold table |
| flow/ | trim_calc through the stock OpenROAD flow (`flow/trim_calc.sh`), its constraints and the timing at slow and fast |
| model/ | the real-number SystemVerilog model, its blocks and its typical parameters (generated by `make model-defaults`) |
| benches/ | sign-off benches of the filter (decks and command scripts), benches/cells/ for the leaf cells and benches/mismatch/ for the DDCC flavours under mismatch |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | unit tests, and tests/cases/ with their inputs |
| tools/ | threshold generator, plot scripts, the tables of the runs kept out of CI, the own layout rule and floating net checks |
| mk/, runs/ | make rules of the block benches, the mismatch runs and the runs kept out of CI, with their signoff configurations |
| doc/ | datasheet, design review, design notes, plots |
