Design notes
============

Each failure met while the DDCC was designed, with its cause and fix. Figures marked as design runs come from single-DDCC decks that were run by hand while sizing and are not part of the repository; the others name their bench. Every figure in the sections on the revised DDCC and the first cut comes from schematic netlists; the layout section says where a figure comes from the extracted DDCC. The revised DDCC (the z copy behind the z low-pass) comes first, the first cut after it.

Revised DDCC
------------

Copy error and offset of the first revised cut
   The first revised cell had small current sources (tails 1.6/8, fold 4/24, mirror 2/16) and an undegenerated PMOS signal device of 64 um2 at 60 nA. The LP offset read 26.6 mV at 3 sigma (sigma 8.7 mV, ``signoff sim`` of the offset bench at tt). Split into its terms on eight samples, the copy error of DDCC2 gave about 5 mV through R2 and DDCC3's offset about 4 mV. The copy error is gm times the threshold mismatch of the signal device and its copy, 1.5 uS times 0.39 mV, so the signal device and its copy got 1.65 MOhm of rppd at their sources (ports px and pz), which lowers their effective gm to about 0.45 uS at the same area. The tails, the fold sources and the mirror were made larger and the fold current was held at 200 nA with 40 nA in the mirror. The block bench now reads 0.19 to 0.23 nA sigma of copy error and 1.5 to 1.7 mV sigma of input offset in 30-sample design runs, and the LP offset 11.7 mV at 3 sigma (``signoff sim`` of the offset bench at tt).

f0 9% low at 85 C after trim
   With the cc side of the fold uncascoded, so that the fold fitted under a PMOS signal device whose VSG is only 0.23 V at ff and 85 C, the output resistance at cc was the fold source and the two pair drains in parallel, about 40 MOhm, because the lv devices have an Early voltage of a few volts. The DDCC loop gain of DDCC1 and DDCC2 fell to 16 dB at ff and 85 C, the integrators lost 14% of their gain, and the trimmed centre frequency at the fast corner read -9.4% at 85 C while it read +1.5% at 27 C (``signoff sim`` of the trim bench at fast). Both fold nodes now have PMOS cascodes, and the headroom they need comes from the source resistors of the signal device (0.1 V), from a larger VSG in DDCC3 and DDCC4 (0.6 uA), and from a fold degeneration of only 60 mV. The loop gain is 56 to 66 dB in the block bench.

vcm at the rail at ff and 85 C
   With the z copies of DDCC3 and DDCC4 on (za tied to cc, z returned to vcm, as the plan had them), the operating point of the q and trim benches at the fast corner and 85 C settled with vcm at 1.299 V. DDCC3's pairs were then out of range, its copy sourced more current into vcm than the class-A x stage of DDCC4 can sink (twice 0.2 uA), and the state held itself. Start-up from 0 V reached the right state, so the second state was only found by the operating-point solver, but it exists. Both unused copies are now held off (za at vdd, z at vss), which also saves about 1.2 uA and takes the copy's gate off cc.

Fold source in triode
   The fold sources were first long devices (9.6/48) for matching. At 220 nA they sat in strong inversion near the edge of saturation, so their drain capacitance, 0.94 pF with 1.15 pF from gate to drain at ff and 85 C, put the cascode pole near 160 kHz, and DDCC3's phase margin into 2 pF was 37 deg at ff and 85 C (design run). The fold sources are now 40/8 and run in weak inversion, where they saturate with about 0.13 V at ff and 85 C.

Cascode bias from a replica of the x device
   The uncascoded cc node needed fb to sit at cc, so a replica of the x device set the gate of the fb cascode. The replica ran at a fixed share of ibx, but its branch also carried a fixed 20 nA, so in DDCC3, at ten to twenty times the x-stage current of DDCC1, fb sat away from cc and DDCC3's systematic offset read -3.8 mV at tt and -6.6 mV at ff (design runs). The replica went with the cascode on the cc side.

Wide-swing cascode mirror at 85 C
   A bottom mirror whose cascode gate was biased from a separate branch put its bottom devices near 3 UT of drain voltage, because in weak inversion at ff and 85 C their VGS is only 0.11 V and cannot hold both drain-source voltages. The x offset read 15 mV at ff and 85 C (design run). The mirror is a self-cascode with its top device on the same gate, ratio 256, and so are the x-stage current sources.

Open bank units in circuit at 85 C
   The Cg units of z_lowpass that are switched off float behind their PMOS switch. With a 1/0.13 um switch the subthreshold current at ff and 85 C kept the large units tied to vdd at 1 kHz, so tau_z spanned only 1.58 from code 0 to 31 instead of about 2.2, and the trimmed parts at 85 C showed Q up to 1.033 (trim bench at tt, 85 C). The bank switches are 0.3/4 um, whose leakage is negligible and whose 1 MOhm of on-resistance is small against the reactance of the units; Q at tt and 85 C now reads 1.000.

Mirror pole
   A larger mirror (4/32) cut its share of the offset but put an estimated 1.2 pF on nb with 3.3 MOhm behind it, a pole on the path of xs. Going back to 2/16 raised DDCC3's margin at ff and 85 C from 37 to 45 deg in a design run, before the fold sources were changed. The mirror is 2/16 with 40 nA and a 16/0.5 top.

Input range
-----------

At Q = 1, n2 in LP and n1 in HP peak at 1.47 times the input at 856 Hz, so a 150 mV input swings the y inputs and z outputs of DDCC1 and DDCC2 by about 220 mV. The thd_lp and thd_hp rows (150 mV peak, 856 Hz, trimmed code) and the bp_peak_gain row hold this range. Figures marked as design runs come from decks run by hand on a sized copy of the cell, the others from ``signoff sim ... --schematic``.

Headroom of the z stacks at ff, 85 C and 1.08 V
   With z at vcm + 225 mV (0.765 V) the PMOS half of z has 0.315 V for its source resistor, the copy device (at least 6 UT, 0.186 V) and its cascode. The NMOS half has the same 0.315 V at vcm - 225 mV for its source resistor and the two devices of its self-cascode. In weak inversion the output resistance of such a stack is about (UT/I) exp(V/UT) (1 + VR/UT), where V is the drain voltage of both devices and VR the resistor drop, so the whole 0.315 V (10.2 UT) gives at most about 13 GOhm at 60 nA with no resistor, before channel-length modulation. As drawn, the cascode of the copy had 17 mV at the top of the range and the NMOS self-cascode 25 mV at the bottom (design run), and z read 0.22 GOhm at vcm - 225 mV, 3.5 GOhm at vcm and 1.1 GOhm at vcm + 225 mV.

Attempt 1, smaller source drops and a lower cascode bias
   The source resistors of the x stage and its copy went to 30 mV (px, pz 985 um) and 60 mV (nx, nz, nr 1970 um), RCP to 4600 um (0.23 V), MXP and MZP to 16/8 so that the copy mismatch held with less degeneration, the NMOS current-source halves to 8/32 and their self-cascode tops to 160/4 in 16 fingers. The block bench read z from 1.93 GOhm (ss, -20 C) and 1.11 GOhm (ff, 85 C, 1.08 V) at the worst point of the range, the copy headroom at the top of the range 10.2 and 6.9 UT, the x-stage gm 0.87 and 0.78 uS (0.37 uS as drawn), and the copy error 0.39 nA sigma in a 30-sample design run at tt (0.27 nA as drawn). The loop gain of the integrator role fell from 55 to 42 dB at ff, 85 C, 1.08 V, the systematic offset rose from 1.2 to 3.4 mV, and the integrator phase moved from -0.21 to +0.34 deg at ss. In the filter at slow thd_lp read 1.30% and thd_hp 3.33%, and the BP peak gain fell to 0.983 at slow and 0.986 at fast. The change was taken out again.

   A Fourier run of the thd_hp deck at slow shows where the distortion arises. With n1 at 215 mV peak, its second and third harmonics are 1.4 and 1.0 mV, while x2 (and with it vout) carries 2.8 and 2.4 mV and x1 2.3 and 2.5 mV. DDCC2 adds more in its tracking from y to x than the z outputs put on n1, so the z stacks are not the main source. The x stage carries up to 23 nA of its 60 nA into the 8 MOhm line at this swing, and the first pair's common mode swings with n1, so both are the next suspects.

Attempt 2, input pairs and tails, fold headroom, x stage and copy
   The cause of the LP and HP distortion at slow was the tail of the pair whose common mode swings. At ss, -20 C and y = vcm - 225 mV the source node of the pair sat at 0.13 V, which left the tail 33 mV across its drain after the 0.1 V on RT, so that pair's Gm fell and x tracked y with a gain that bent with the signal. In a deck with one DDCC in its DDCC1 role and y1 = y2 swept over vcm +- 225 mV with 20 mV between them, the gain of x moved by +45% at -225 mV (design run). Widening the input devices lowers their Vgs at the bottom of the range but takes the drain voltage they need below fa at the top (ff, 85 C, 1.08 V), so fa was raised as well.

   Inside the cell: every ib mirror and tail went to four times the W/L at the same area (MB1, MB2, MB4, MCS 16/16, MT1 to MT4 12.8/16) with 50 mV on its resistor (RB1, RB2, RB4, RCS 984.615 um, RT1 to RT4 1230.77 um), M1 to M4 to 48/3 in 8 fingers (W/L 16), MF1, MF2 and MB3 to twice the width (80/8 and 40/8), so the fold current stays at twice the reference, and RB5 to 1.6 MOhm (0.16 V, 3150.77 um), which raises fa by about 40 mV. For the x stage and its copy, MXP and MZP went to 4/16 (64 um2, as before), whose larger Vsg keeps MC1 saturated above cc now that px has only 30 mV, RCP to 2.3 MOhm (0.23 V, 4529.23 um), the NMOS halves MXN, MZN and MX1 to 4/32 and their self-cascode tops MXNC, MZNC and MX1C to 80/4 in 8 fingers. Outside the cell, px and pz of DDCC1 and DDCC2 went to 985 um (30 mV) and nx, nz, nr to 1970 um (60 mV).

   A 160/4 self-cascode top gave more z output resistance at ss but less at ff, 85 C, because its gate leakage from z into ibx moves the x stage as well. At 80/4 the y leakage at ff, 85 C and 1.32 V is 14.5 pA.

   The same deck with the gain ratio of either pair read within -0.44 to +0.42% at ss, -20 C, 1.08 V, and within -0.28 to +0.26% at ff, 85 C, 1.08 V, over vcm +- 225 mV (design runs). The block bench (benches/cells/ddcc.sp at commit 5cd4ba5) read:

   ====================  ======  ======  ======
   Figure                ss      tt      ff
   ====================  ======  ======  ======
   z_rout_min_gohm       3.26    3.81    1.85
   copy_vsd_top_ut       10.3    8.5     7.9
   x_gm_us               0.69    0.67    0.65
   pm_role1_deg          66.9    65.3    63.7
   pm_role3_deg          59.4    46.1    36.6
   loop_gain1_db         64.0    67.3    58.3
   integrator_phase_deg  +0.42   +0.46   +0.36
   y_leak_pa             0.08    1.34    14.5
   ====================  ======  ======  ======

   The z output resistance at ff, 85 C and 1.08 V was 0.97 GOhm at vcm - 225 mV and 2.9 GOhm at vcm, with 7.4 UT across the copy at vcm + 225 mV (design run). Ten mismatch samples at tt (seeds 1 to 10, the deck of benches/mismatch on the top-level resistors) gave an input offset of 1.38 mV sigma and a copy error of 0.36 nA sigma, against 1.12 mV and 0.24 nA for the cell as at 92d51f5 with the same seeds.

   On the schematic (signoff sim at commit 5cd4ba5), thd_lp read 0.127% at slow, 0.077% at tt and 0.040% at fast, and thd_hp 0.245%, 0.160% and 0.098%. At fast with 1.08 V they read 0.041% and 0.108%. The BP peak gain fell to 0.981 at tt, 0.984 at slow and 0.981 at fast, with Q at 0.987 to 0.994. The integrator phase at tt moved from -0.07 deg (cell as at 92d51f5) to +0.46 deg, mostly in the closed-loop lag of x, whose bandwidth rose from 47 to 67 kHz with the larger x-stage gm; the copy's own phase moved by 0.1 deg. A lead of the z current acts as a loss of the integrator, so the Cg bank of z_lowpass must be retuned for about 0.5 deg more lag at every code. The margin of the DDCC3 role fell from 69.6 to 46.1 deg at tt, which ddcc_out replaces.

   At tt on the schematic with 10 mismatch samples, the filter kept lp_offset (12.3 mV at 3 sigma), supply (7.04 uA), startup (2.0 ms) and thd (0.019%), but response read 0.0536 (AP) and phase_margin 46.1 deg: DDCC3 at 46.1, DDCC2 and DDCC4 at 53.8 and DDCC1 at 58.8 deg. The larger x-stage gm is the likely cause in DDCC1 and DDCC2, and the next attempt must bring it back towards 0.4 uS (or add Cc) before the Cg bank is retuned.

Margin and phase with both DDCC cells extracted
   With ddcc_out in DDCC3 and DDCC4 and both cells drawn at their new sizes, ``signoff sim signoff/biquad.toml stability q --corner tt,slow,fast --samples 0`` at commit 2ab384b read a worst margin of 58.3, 61.3 and 56.2 deg (DDCC1 at code 0) and a BP peak gain of 0.966, 0.970 and 0.967, which misses bp_peak_gain by far. On the extracted cell the integrators led by about 0.9 deg each. Into the 8 MOhm line the second stage has a gain of only gm_x R, about 5, so the Miller capacitance splits the poles little, while the current it draws through x is copied to z as a lead of w0 Cc R. The margin therefore rose and the lead fell as Cc was made smaller. Runs of the same benches at fast, each with one Cc size (DDCC extracted):

   =================  ==========================  ====================
   CC (um square)     worst margin at fast (deg)  BP peak gain at fast
   =================  ==========================  ====================
   22                 52.5                        0.942
   19                 54.1                        0.955
   16 (as drawn)      56.2                        0.967
   13                 58.7                        0.977
   10                 61.6                        0.985
   8                  63.5                        0.989
   6                  65.4                        0.993
   =================  ==========================  ====================

   CC is now 6 by 6 um (54 fF). The Cg bank of z_lowpass then took the rest of the lead. Scaled by 1.06 and 1.10 the BP peak gain read 0.994 to 0.998 and 0.996 to 1.001 over the three corners, and the bank is now 12% larger (1.411 pF and 71.46 fF a step). The DDCC changes had also moved f0 at code 13 down by 1.1%, so that the typical corner trimmed to code 12, which takes one code of spare from one end of the trim range. R0 of trim_res and of z_lowpass's Rg went down by 1.08% (8.028 and 2.007 MOhm), the typical corner trims to code 13 at 1002.3 Hz again, and the trim offset was taken again from that run (-0.56 deg). In ``make signoff`` at commit bd7fefa the worst margin is 67.3 deg (fast, DDCC4), the BP peak gain 0.999 to 1.003 and the response row 0.026 to 0.034.

ddcc alone in the role it serves
   ``signoff/ddcc.toml`` held ddcc alone in DDCC3's role, into 2 pF. ddcc_out serves that role now and has the same row in ``signoff/ddcc_out.toml``, and ddcc with 54 fF of Miller capacitance reads 16 to 37 deg there, because it is compensated for the 8 MOhm line. The row of ``signoff/ddcc.toml`` keeps its 55 deg limit and now opens ddcc's loop in DDCC1's role, into its line at code 13 (twelve rppd sections), the z low-pass and the source resistors of the top level, and reads 71.2 to 73.9 deg (``signoff run signoff/ddcc.toml`` at commit bd7fefa), and 72.3 to 76.7 deg with the final source resistors below (``make signoff`` at commit e7481db).

LP offset with lighter source resistors
   The source resistors of the copy went from 0.1 to 30 mV for the input range, so they degenerate the copy's mismatch less, and the lp_offset row reads 13.3 mV (mean and 3 sigma over 30 samples at tt, ``make signoff`` at commit bd7fefa) against 11.0 mV before, inside its 15 mV. The copy error itself was then over its budget of 0.4 nA sigma: the mismatch deck of ``make ddcc-mismatch`` with the top-level resistors of that commit (30 samples at tt, a design run of the deck of commit 9dff1e2, whose resistors still had the 0.1 V lengths and were set by hand to 985 and 1970 um) read 0.453 nA sigma and an x-stage gm of 0.673 uS.

Copy error with drops of 45 and 80 mV
   px and pz of DDCC1 and DDCC2 went to 1477.5 um (45 mV at 60 nA) and nx, nz and nr to 2626.67 um (80 mV). The larger drops degenerate the copy and the x stage more, and ``make ddcc-mismatch`` at commit e7481db reads a copy error of 0.378 nA sigma and an x-stage gm of 0.561 uS (see the DDCC budgets below). They cost headroom at the ends of the range: the block bench reads copy_vsd_top_ut at 7.9, 9.5 and 7.4 UT at tt, ss and ff (``make cell-benches`` at commit 1594825, which has the circuit of e7481db), against 8.5, 10.3 and 7.9 UT with 30 and 60 mV, and the z output resistance rose, because the NMOS half now has 80 mV of its own degeneration (next section). The integrators' residual phase moved with the drops, and the Cg bank of z_lowpass went 5% smaller, to 1.341 pF and 67.88 fF a step, where the BP peak gain read 0.9987, 1.0020 and 1.0017 at tt, slow and fast (design runs of the q bench, DDCC extracted). The trim offset was taken again from the typical run (-0.55 deg).

z output resistance, attempt 3
   The block bench read the z output resistance over vcm +- 225 mV at 3.80 GOhm at tt, 3.26 GOhm at ss and -20 C and 1.89 GOhm at ff, 85 C and 1.32 V (``make cell-benches`` at commit 056355a), and a design run at ff, 85 C and 1.08 V read 2.9 GOhm at vcm and 1.1 GOhm at vcm - 225 mV. With the drops of 45 and 80 mV it reads 4.44, 3.75 and 2.04 GOhm (``make cell-benches`` at commit 1594825). At the crossings of the specification's ranges it is lowest with hot transistors at low supply: 0.73 GOhm at ff, 85 C and 1.08 V and 0.90 GOhm at ss, 85 C and 1.08 V (block bench, schematic), while the BP peak gain at the same crossings stays within 0.9965 and 1.0033 (q bench, DDCC cells extracted; ``make crossings`` at commit 7a588ad, whose circuit is that of e7481db). At 85 C the NMOS half carries 0.32 of the 0.34 nS at vcm (the current of nz against that of z, design run), so it sets the figure even where neither half is short of headroom. Self-cascode tops of 40/4, 80/8 and 160/8 and PMOS cascodes of 2/4, 4/4 and 4/8 (with MCP scaled alike) moved it by at most 10% either way. The NMOS half's own degeneration is held to 80 mV by the headroom at vcm - 225 mV and 1.08 V (60 mV when these figures were taken), and a cascode with its own bias would be a change of topology. The 5 GOhm budget is therefore listed as out of reach in ``signoff/pending``. The bp_peak_gain row that it served is met, because the Cg bank cancels the residual loss together with the phase at every corner.

Layout of the DDCC
------------------

Extracted DDCC too slow to simulate, and short of margin
   The first layout drew every rppd resistor as a string of identical 98.46 um straight segments joined in metal 1, so the 57 mm of rppd in the cell extracted as 576 devices with about 4,500 wire capacitors. One AC run of the extracted DDCC alone in DDCC3's role took 7 minutes at fast and more than 18 at slow and tt, most of it before the analysis starts (the fast run with 15 frequency points instead of 280 still took 5 minutes), and read 46.5 deg of margin at fast, where the schematic reads 61 deg. The long metal 2 tracks across the 320 um cell put about 100 fF each on cc, nb, fa and fb. Each resistor is now one serpentine from Magic's own rppd generator (17 devices in all), and the mirror, the cascodes, the pairs and the x stage sit together with their high-impedance links in one column, which brings those four nets to 57 to 65 fF in an extraction run by hand. The DDCC alone now reads 62.6 deg at fast and runs in seconds (``signoff run signoff/ddcc.toml`` at commit 2239598).

Loop gain rising above 1 MHz with the extracted DDCC
   The stability bench opened each loop with a 1 GH inductor and a 1 F capacitor. With the extracted DDCC, DDCC4's loop gain at tt rose again above 1 MHz (0.8 at 1 MHz, 4 at 100 MHz), so the bench read a margin of -178.8 deg at a spurious crossing. The same break had already failed in the DDCC block bench at ss and -20 C. It is an ill-conditioned ac solution, not the circuit: with 1 MH, 1 mF and a sweep that ends at 100 MHz, DDCC4 reads 77.1 deg at tt and the other loops are unchanged to 0.01 deg.

Floating nets in the extraction
   The extraction of the first layout held 17 nets joined to nothing but capacitance, named after points at the lower edges of the two resistor rows. They are the bodies of the 17 rppd resistors. Magic 8.3.629 extracts the salicide-blocked poly of each rppd as a node of its own, puts the body's capacitance to the substrate and to its neighbours on it, and joins it to nothing else, so each name is a corner of a resistor body in the GDS. Every ring, tie and dummy was already on its rail in metal, and no metal can tie a resistor body. ``tools/floating_nets.py`` therefore reads the GDS with the netlist and lists a net named after a corner of a poly resistor body as that body, while any other net joined only to capacitors fails. The rppd model already lumps the body capacitance at the resistor's ends, and the large capacitance of the body node to vss holds it near ground, so its couplings act as capacitance to ground. The present layout has 24 such bodies, seven of them resistor dummies, and no floating net (``make floating-nets`` at commit 7f6f4f4).

Phase margin lost when R12 and R34 were drawn as their halves
   The first layout drew R12 and R34 each as one 8.07 mm serpentine. The rppd model lumps a resistor's body capacitance at its two ends, so that serpentine put half of it on each s node, where the schematic's halves put a quarter on each s node and half on the middle node. The capacitance on the s nodes bypasses the degeneration at high frequency, and its lead was worth 7.7 deg at fast (69.4 against 61.7 deg for the DDCC alone, both extractions stripped of wire capacitance). Drawn as the halves, the DDCC alone read 55.8 deg at fast and the stability bench in place 54.7 deg at fast (DDCC2 at code 0), under its 55 deg limit. The halves are closer to the distributed line than one lumped resistor. Removing single couplings from the extraction showed cc to nb (15 fF) costing 2.0 deg, nb to fa 1.3 deg and fa to fb (27 fF) 1.2 deg, mostly between the links, which stood 0.9 um apart in the order cc, nb, fa, fb. The links now alternate a high-impedance net with a bias net (x, z, cc, bp, nb, vcp, fa, vcpx, fb) at a 2 um pitch. The DDCC alone reads 58.8 deg at fast (``signoff run signoff/ddcc.toml`` at commit 7f6f4f4), and ``signoff sim signoff/biquad.toml stability --corner fast`` on the same layout reads 56.3 deg (58.6 deg with the DDCC's schematic).

Metal 1 area on a short dummy
   The dummy beside MN4 is 0.5 um long, and its unused gate contact failed M1.d (0.09 um2). Every dummy now gets a metal 1 strap across its drain, source and the gate contact away from its ring.

A second cell's sizes
   A scratch netlist with sizes like those planned for ddcc_out (pairs of 48 um in four fingers, tails of 25.6 um in two, pair resistor halves of 1009 um, fold sources of 160 um in eight fingers and a 22 um Miller capacitor) was drawn by the same script. Two faults showed. Drops from resistor ends to a vss track on the sink ring crossed the channel and met other drops, and the 20 um fold source fingers lay more than 20 um from a well tie (LU.a). The resistor ends now join vss tracks right beside their rows, which meet the outer ring, and a well tie crosses the p-channel block between its rows. The scratch cell then passed DRC and LVS in a configuration kept out of the repository.

ddcc_out through the same script
   The script placed the current-source halves of the x stage, its copy and the reference as equal fingers in the order x z r, r z x. In ddcc_out the x stage runs at twice the reference, so MXN and MZN have twice MX1's width, and the script stopped. The three devices are now split into unit fingers of half the narrowest width (2 um in both cells), and a matched group is placed as its first half, which takes each device's fingers in turn, followed by that half mirrored. Every device keeps its centroid in the middle of the group at any ratio, and groups of equal counts keep their former order.

Drops that met after the resizing
   With ddcc's new sizes the source of tail MT2 landed 0.46 um from the end of R34A in the resistor row below, and their metal 3 drops to the tracks between the rows overlapped, which the script's own check stopped. The sink row now starts at the first offset, in steps of 0.25 um, at which no source lies within 0.6 um of a resistor end. In ddcc_out two drops of net s3 reached one track 0.31 um apart, and their two vias broke V2.b (``signoff run signoff/ddcc_out.toml``). A drop that lands within 0.6 um of an earlier via of its net on the same track now ends in a metal 3 bridge to that via.

Trim range at the wafer limits
   The code range is fixed at R0 (0.76 + 0.015484 code), so R(31)/R(0) is 1.632, or 1.659 with half a step at each end. At the limits of the process specification the sheet resistance moves R by 9.6% either way, a line width of 30 nm either way moves a 0.5 um line by +6.2 and -5.5%, and the MIM area capacitance moves C by 10% either way. Their linear sums are +25.8 and -25.2%, and the extremes span 1.667 in RC, 0.5% more than the range. The wafers read a slightly smaller spread, because the MIM perimeter and the line ends stay typical. The readings at code 13 run from -27.57 to +26.48 deg, against -26.69 to +27.44 deg between the code 0 and code 31 limits of the threshold table (``make wafer-limits`` on commit 042716b). They fit with 0.08 deg to spare in all (0.13% of f0), but sit 0.9% of f0 below the middle of the range, because the typical part reads -1.35 deg and trims to code 12. The wafer with all three quantities high lies 0.88 deg beyond code 0, and the wafer with all three low 0.96 deg inside code 31.

   Each change below was applied on top of commit 8afe0e2 and run by ``make wafer-limits``, by ``signoff sim signoff/biquad.toml trim --corner tt,slow,fast --samples 0`` and by the trim bench at the six crossings of ``runs/crossings.toml``. The wafer codes are listed in the order of the wafer table (sheet low before high, narrow before wide, MIM low before high).

   .. list-table::
      :header-rows: 1

      * - Change
        - Wafer codes
        - Clipped wafers
        - Wafer f0 after trim (%)
        - Codes at tt, slow, fast
        - f0 after trim, corners and crossings (%)
      * - none
        - 22 9 31 17 10 0 17 5
        - 1
        - -1.83 to +0.76
        - 12, 2, 27
        - -2.07 to +1.71
      * - R0 8.12 MOhm, Rg R0 2.03 MOhm
        - 23 10 31 17 10 0 17 6
        - 1 (by 0.003 deg)
        - -0.84 to +1.09
        - not run
        - not run
      * - R0 8.116 MOhm, Rg R0 2.029 MOhm
        - 23 10 31 17 10 0 17 6
        - 0
        - -0.79 to +1.14
        - 13, 2, 27
        - -1.13 to +1.82
      * - OFFSET_DEG -1.46 instead of -0.55, thresholds generated again
        - 22 10 31 17 10 0 17 6
        - 0
        - -1.83 to +0.19
        - 13, 2, 27
        - -2.16 to +0.76
      * - trim_res lines 0.7 um wide, Cg bank 1.44 times larger
        - 23 10 29 16 11 0 16 4
        - 0
        - -0.52 to +1.19
        - 12, 2, 27
        - -1.97 to +1.74

   Moving R0 or the offset only centres the readings. Both leave less than one LSB of the phase word at each end (0.017 and 0.016 deg with R0 at 8.116 MOhm, 0.026 and 0.11 deg with the offset), so a later change of the DDCC or of its extraction can clip a wafer again, as 8.12 MOhm did. The offset also moves every trimmed part about 0.8% low. Wider trim lines shrink the spread itself. At 0.7 um the line width moves R by +4.4 and -4.0%, the body capacitance per ohm nearly doubles, and a Cg bank 1.44 times larger cancels the larger lead (integrator phase -0.05 deg at tt and ff in the DDCC block bench). Every wafer then lies inside the range, 0.67 deg from code 0 and 2.4 deg from code 31, with 60.4 deg of margin at fast and a response error of at most 0.042. With R0 centred as well, about 1.7% of f0 should remain at each end (estimate, not run). The rppd area of R1 and R2 roughly doubles, and the change needs the review of an architecture change, because the width was kept at 0.5 um for the body capacitance.

   The design takes R0 of 8.116 MOhm for trim_res and 2.029 MOhm for the Rg string of z_lowpass, because it also gives the typical corner the reading code 13, which R0 is meant to give. Its margin at the linear worst case is under one LSB of the phase word at each end, so the wafer run is repeated after every change of the DDCC, the lines or the extraction. Wider lines would give real margin but reverse the width that the design review chose for the body capacitance, and they would need the review of an architecture change first.

Two wafers clipped after ddcc_out and the input range
   ``make wafer-limits`` at commit 7459d63 reads the eight wafers from -26.966 to +27.524 deg at code 13, a span of 54.49 deg, against the 54.13 deg between the code 0 and code 31 limits (-26.69 to +27.44 deg). The wafer with all three quantities high clips at code 0 and trims to -0.91%, and the wafer with all three low clips at code 31 and trims to +0.92%, so the wafer_clipped row of ``runs/wafer.toml`` is missed, while wafer_f0 holds (-0.91 to +1.25%). At commit 7d719ec the span was 54.09 deg. The wafers with high sheet resistance moved by -0.19 to -0.34 deg and those with low sheet resistance by -0.08 to +0.11 deg, so the part of the integrators' residual phase that follows R has changed with the DDCC cells. Moving R0 or the offset cannot help, because the span exceeds the range by 0.36 deg.

   The earlier attempts of the section above (R0 and the offset) only centre the readings. Two states of the circuit read the same extremes: the Cg bank at 1.411 pF with drops of 30 and 60 mV (commit 9dff1e2, -26.964 and +27.528 deg, a design run of the two extreme wafers) and the bank at 1.341 pF with 45 and 80 mV (+27.524 and -26.966 deg above). A third attempt widened the lines of trim_res to 0.7 um with the Cg bank 1.44 times larger, in a copy of commit 7459d63 that was not committed. The two extreme wafers then read -25.375 and +26.022 deg, at codes 0 and 30 without a clip, 1.3 and 1.4 deg inside the range. At the sign-off corners that copy read a BP peak gain of 0.9988, 1.0036 and 1.0025, a response error of 0.0294 at slow and 0.0356 at fast (against 0.0264 and 0.0321), and a worst margin of 64.4 deg at fast (``signoff sim`` of the q, response and stability benches, design runs). The response error at fast is then beyond the 0.035 that the plan's Revision 4 budgets for the response row, because the wider body leads more and the larger bank lags more in its place, so the two goals pull against each other at these line widths.

   The line width of 0.5 um is the plan's and the design review's (finding 5), because the body capacitance grows with it, and the review states the linear worst case in the datasheet rather than covering it. The trim range of +-24% is the specification's. Wider lines are therefore an architecture change, which needs its own review first, and the row stays in ``signoff/pending`` until then.

Output noise
------------

Output noise in BP mode
   The stretch row reads 145.7, 155.7 and 167.5 uV at slow, tt and fast against 60 uV (``signoff sim signoff/biquad.toml noise --corner CORNER --samples 0 -j 1`` on commit 042716b, DDCC extracted, estimated from .noise at code 13). The breakdown below comes from a design run of the same deck at tt with ``noise v(vout) vsignal dec 50 10 10k 1`` and a script that integrates the spectra, neither of which is part of the repository. The per-device totals of its integrated plot were not used, because for the kit's OSDI devices (PSP and r3_cmc) they disagree with the integrals of the same devices' spectra and add up to 869 uV. The noise1 spectra were integrated instead, and their sum matches the total within 0.03 uV. The rppd figures are thermal noise only. The rppd model card has a flicker coefficient, but a coefficient a million times larger leaves the total unchanged, so ngspice 45 computes no flicker noise for r3_cmc, and lines that carry DC current will add to these figures on silicon.

   .. list-table::
      :header-rows: 1

      * - Source at tt
        - Noise (uV)
        - Share of the power (%)
      * - DDCC3 input stage (pairs, tails, fold, mirror)
        - 101.7
        - 42.7
      * - DDCC1 and DDCC2 x-stage and copy source resistors
        - 60.7
        - 15.2
      * - DDCC1 and DDCC2 input stages
        - 59.8
        - 14.8
      * - DDCC4 input stage
        - 56.1
        - 13.0
      * - DDCC1 and DDCC2 x-stage and copy devices
        - 45.9
        - 8.7
      * - DDCC1 and DDCC2 Rg
        - 30.0
        - 3.7
      * - R1 and R2
        - 19.6
        - 1.6
      * - bias, divider and switches
        - 10.1
        - 0.4

   Flicker noise is 14% of the power, most of it in the signal device and copy of DDCC2 and in the fold sources. DDCC3 is the largest block because its input noise reaches the output with unity gain over the whole band, while the noise of DDCC1 and DDCC2 is shaped by the band-pass. Its input stage gives 77 uV from the fold (the 300 kOhm source resistors and the fold devices, referred to the input through the pair Gm), 43 uV from the pairs (41 uV of it from the 4.1 MOhm resistors), 42 uV from the tails and 27 uV from the mirror. The x stage and copy of DDCC1 and DDCC2 give 81.8 uV together, which does not depend on the pair Gm. At z this is about 4.3 times the current noise of R1 (the DDCC block bench reads 229 fA/sqrt(Hz) at tt against 45 fA/sqrt(Hz) for R1). Each source resistor adds about 4kT/Rs at the copy's output, and the drop across it is fixed by the headroom at 1.08 V, so the noise power follows the x-stage current. The 60 uV row allows 3,600 uV2, and the copies alone take 6,700 uV2.

   Three changes were applied on top of commit 042716b, and two combinations on top of commit 8afe0e2, which differs only in the model and logic benches. Noise comes from the noise bench and the margin from ``signoff sim signoff/biquad.toml stability --corner fast --samples 0 -j 2``, whose worst loop was DDCC2 at code 0 with 58.1 deg before the change.

   .. list-table::
      :header-rows: 1

      * - Change
        - Noise at tt (uV)
        - Noise at slow and fast (uV)
        - Phase margin at fast (deg)
        - Other figures
      * - Pair resistors of the DDCC (R12, R34) 4.1 to 1.4 MOhm in schematic and layout, Gm 0.369 to 0.824 uS
        - 103.6
        - not run
        - 32.7
        - response 0.085 at tt (AP), block bench Gm flatness 0.01 and integrator phase +0.77 deg at tt
      * - ibx1 and ibx2 60 to 40 nA, x-stage and copy source resistors 1.5 times longer (same drops)
        - 147.6
        - 138.0, 159.1
        - 60.1
        - response 0.036, 0.043, 0.035, THD 0.018, 0.032, 0.071%
      * - Rg halved (R0 1.025 MOhm) and Cg doubled (2.52 pF and 127.6 fF a step)
        - 155.1
        - 145.1, 167.0
        - 60.5
        - response 0.036, 0.044, 0.040
      * - Second and third together
        - 148.1
        - 138.5, 159.9
        - 62.6
        -
      * - All three together
        - 89.8
        - not run
        - not run
        - x stage and copies alone 61.5 uV

   None of them reaches 60 uV. With all three the copies still exceed the limit by themselves. Reaching 60 uV would need the copy noise at about a third of its power and the four input stages near their floor together. A third of the power at the same drops means an x-stage current near 19 nA, the peak current of a 150 mV swing into the 8 MOhm line, so the class-A x stage would clip, and three times the drops does not fit at 1.08 V. Scaled from the first change, the input stages fall to about 33 uV only as the pair resistors vanish and Gm approaches the pair's own gm of about 1.5 uS. At 2.2 times the present Gm the margin is already 32.7 deg, and the Gm no longer holds over the input range. The row is out of reach with one DDCC cell for all four roles, the 8 MOhm lines and the 20 pF capacitors. The best figure is 138 to 159 uV, from the second change, which kept every row that was run. It was not taken into the design, because it gains 5% of noise for a THD at fast of 0.071% instead of 0.011%, and the design as built reads 146 to 168 uV. The row stays in ``signoff/pending`` as out of reach.

Output noise with ddcc_out and the final source resistors
   The stretch row reads 134.8, 141.8 and 150.8 uV at slow, tt and fast (``make signoff`` at commit e7481db, DDCC cells extracted, estimated from .noise at the trimmed code), against 145.7 to 167.5 uV before ddcc_out. The breakdown below is a design run of the noise bench's own deck from ``signoff sim signoff/biquad.toml noise --corner tt`` at the same commit, with ``noise v(vout) vsignal dec 50 10 10k 1`` and a script that integrates every leaf spectrum of noise1 and sorts each device of the extracted cells by the nets at its terminals; neither the edited deck nor the script is in the repository. The leaf spectra add up to the total (141.86 uV) to the last digit printed. Flicker noise is 22% of the power.

   .. list-table::
      :header-rows: 1

      * - Source at tt
        - Noise (uV)
        - Share of the power (%)
        - Before ddcc_out (uV)
      * - DDCC1 and DDCC2 x stage and copy devices (DDCC2 58.6, of it 58% flicker; DDCC1 42.4)
        - 72.3
        - 26.0
        - 45.9
      * - DDCC1 and DDCC2 x-stage and copy source resistors
        - 63.3
        - 19.9
        - 60.7
      * - DDCC1 and DDCC2 input stages (DDCC2 45.4, DDCC1 40.7)
        - 61.0
        - 18.5
        - 59.8
      * - DDCC3 (ddcc_out)
        - 58.6
        - 17.1
        - 101.7
      * - Rg of DDCC1's and DDCC2's z_lowpass
        - 42.7
        - 9.1
        - 30.0
      * - DDCC4 (ddcc_out)
        - 37.6
        - 7.0
        - 56.1
      * - R1 and R2
        - 19.6
        - 1.9
        - 19.6
      * - bias, divider, muxes and the bench's source resistor
        - 10.1
        - 0.5
        - 10.1

   ddcc_out took DDCC3 from 101.7 to 58.6 uV and DDCC4 from 56.1 to 37.6 uV, as planned. The total fell to 141.8 uV at tt rather than to the planned 120 uV, because the input range lowered the drops of the x-stage and copy source resistors of DDCC1 and DDCC2 from 0.1 and 0.15 V to 45 and 80 mV. A smaller drop degenerates the copy less, so the copy's own noise and that of Rg, whose voltage at za reaches z through the copy's effective transconductance, rise together: the copy devices from 45.9 to 72.3 uV and Rg from 30.0 to 42.7 uV. With ddcc_out in place and the earlier drops, the row read 116.0 to 135.0 uV (commit 36f28af, section Output DDCC).

   The real limit is DDCC1 and DDCC2. Their input stages alone give 61 uV, more than the 60 uV row, and their Gm is held near 0.37 uS by the margin into the 8 MOhm line (section Output noise in BP mode: 2.2 times the Gm left 32.7 deg at fast). Their x stages and copies with the source resistors give 96 uV more, and the drops that would degenerate them further are held by the headroom at vcm +- 225 mV and 1.08 V, so a larger drop costs the input range that the thd_lp and thd_hp rows hold. A class-AB x stage, which would carry the line current without a standing 60 nA, is the change that the plan names to cut the copies' noise power to a third. The best figure is that of the design as built, 134.8 to 150.8 uV over the three corners, and the stretch row stays in ``signoff/pending`` as out of reach.

Output DDCC
-----------

DDCC3 and DDCC4 use ddcc_out, a second flavour of the DDCC with the ports and the topology of ddcc. Its pairs have 1.025 MOhm of rppd each, a quarter of ddcc's, and their Gm is about 1.6 uS. The tails carry 320 nA and the fold sources 800 nA, mirrored from the same 100 nA ib, and the x stage runs at twice ibx. Neither role drives an 8 MOhm line, so nothing holds the Gm near 0.2 to 0.3 uS. Figures in this section come from schematic netlists of ddcc_out with ddcc extracted from its layout. Those marked as design runs come from decks run by hand while sizing, which are not in the repository.

Tail current at vcm - 225 mV
   Scaled by four with ddcc's 0.1 V of tail degeneration, a tail kept 81% of its current at slow with every input at vcm - 225 mV (ddcc 87% on the same design run), because the pair's VGS and the 0.1 V on the tail resistor left the tail about 20 mV of drain voltage. The tails and every ib mirror of ddcc_out now drop 0.04 V on their resistors, which the fourfold tail area pays for in matching. A tail keeps 66 mV and 93.6% of its current there, and most of the remaining loss is the tail's output conductance. The loop holds x within 0.03 mV of y1 - y2 + y3 over vcm +- 225 mV at slow and within 0.08 mV at ff, 85 C and 1.08 V (design runs).

Right-half-plane zero of the Miller capacitor
   With four times the Gm and ddcc's x stage, 2.8 pF of Miller capacitance was needed for 61 deg at fast, and it left DDCC3 118 kHz at slow. The 8/8 x device has only about 7.7 uS at 0.6 uA at ff and 85 C, so the zero gm/Cc sat near 440 kHz and cost about 13 deg at the crossing (design runs). The x device is now 12/4, MXN and MXNC are two units of MX1 and MX1C so that the x stage runs at 1.2 uA, and 1.46 pF in all (CC and xcc3) gives 68.3 deg at fast and 182 kHz at slow. The x stage costs 0.6 uA more per instance.

Systematic offset with a wide x device
   A 16/2 x device gave more gm but lifted cc to 1.07 V at ff and 85 C, where the fold cascode MC1 runs out of drain voltage, and DDCC3's systematic offset read 3.7 mV (design run). Longer fold cascodes or mirror tops moved it by less than 0.3 mV. The 12/4 device holds cc at 0.98 V and leaves 0.1 V across MC1. The mirror's bottom devices went from 4/8 to 2/8 under the same top devices (self-cascode ratio 256), which gives them more drain voltage, and the offset at fast is 1.0 mV.

Gate leakage of wide pairs
   Pairs of 48/1.5, chosen for a lower VGS over the tails, drew 38 pA into a y input at ff, 85 C and vcm + 225 mV (design run). The leakage follows the gate width rather than the area (9.4 pA at 12 um in ddcc, 18.7 pA at 24 um, 28.5 pA at 36 um), so the pairs are 24/3, with ddcc's area and four times its W/L.

The block figures below come from ``make cell-benches`` (DDCC3 and DDCC4 roles of benches/cells/ddcc.sp) at commit 36f28af. The DDCC4 role loads vcm with the vcm ends of two trim_res lines at code 13, four muxes and 0.1 pF for each gate that vcm or a mux output drives.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Budget
   * - DDCC3 phase margin into 2 pF (deg)
     - 73.0
     - 76.5
     - 68.3
     - >= 60
   * - DDCC3 closed-loop bandwidth (kHz)
     - 230
     - 182
     - 298
     - >= 150
   * - DDCC4 phase margin on vcm (deg)
     - 77.1
     - 79.6
     - 73.9
     - >= 60
   * - DDCC4 closed-loop bandwidth (kHz)
     - 169
     - 140
     - 207
     - >= 20
   * - DDCC3 systematic offset (mV)
     - 0.46
     - 0.24
     - 0.99
     -
   * - Gate leakage into y1 at vcm (pA)
     - 0.03
     - 0.11
     - 4.3
     - <= 30

The filter's rows were run on the same commit with ``signoff sim signoff/biquad.toml BENCH --corner CORNER -j 1`` (offset with ``--samples 10``). Before the change the response row read 0.038, 0.044 and 0.035, the noise 156 uV at tt and the supply current 6.9 uA.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - tt
     - slow
     - fast
     - Limit
   * - response, max_error
     - 0.0328
     - 0.0314
     - 0.0310
     - <= 0.05
   * - stability, DDCC3 and DDCC4 in place (deg)
     - 73.0, 72.7
     - 76.5, 76.3
     - 68.3, 68.3
     - >= 55
   * - stability, pm_min_deg (DDCC1 at code 0)
     - 61.3
     - 63.7
     - 60.0
     - >= 55
   * - noise, vn_uvrms (stretch)
     - 124.6
     - 116.0
     - 135.0
     - <= 60
   * - supply, idd_ua
     - 10.7
     -
     -
     - <= 40
   * - q, 10 samples
     - 0.990 to 0.993
     - 0.993 to 0.996
     - 0.993 to 0.999
     - 0.9 to 1.1
   * - thd, thd_pct
     - 0.017
     - 0.038
     - 0.013
     - <= 1
   * - offset, lp_offset_mv, mean -+ 3 sigma of 10 samples
     - -6.3, 11.0
     - -7.3, 11.1
     - -4.1, 11.9
     - +-15
   * - startup, settle_ms
     - 1.88
     - 2.16
     - 1.58
     - <= 5
   * - trim, f0_error_pct over the nine points of V and T
     - -0.78 to 0.99
     - -2.00 to -0.25
     - -0.37 to 1.54
     - +-3
   * - model, f0_error_pct and gain_error_pct
     - -0.01, 0.05
     - -0.04, 0.05
     - 0.08, 0.06
     - +-2

The supply current rises by 3.8 uA, 1.9 uA per instance: 1.2 uA in the fold sources, 0.6 uA in the x stage, and the rest because the fold sources run above 800 nA (917 nA at fast in a design run), since their mirror from ib sees a drain voltage far from the diode's with only 0.04 V of degeneration. The BP phase at the centre frequency moved from -0.55 to -0.31 deg at tt, which moves the trimmed f0 by about 0.2% until the thresholds are generated again.

DDCC budgets
------------

``make ddcc-mismatch`` runs the decks of ``benches/mismatch`` over 30 fixed-seed mismatch samples at tt (seeds 1 to 30, schematic netlists, 1.2 V, 27 C), each sample in its own ngspice run, and prints the mean, sigma and range of each figure. The ddcc deck holds one instance in DDCC1's role, with its line at code 13, its z low-pass and the top-level source resistors, and the ddcc_out deck one instance in DDCC3's role. The figures below are from the run at commit e7481db, which took 0.7 minutes on two jobs. The budgets are the plan's, for every corner; only tt is run here.

.. list-table::
   :header-rows: 1

   * - Figure
     - Cell and role
     - Mean
     - Sigma
     - Budget
     - Status
   * - Input offset at x (mV)
     - ddcc, DDCC1
     - 0.96
     - 1.65
     - sigma <= 2.5
     - met
   * - Copy error Iz - Ix at Ix = 0 (nA)
     - ddcc, DDCC1
     - 0.047
     - 0.378
     - sigma <= 0.4
     - met
   * - Gm ratio of the two pairs
     - ddcc, DDCC1
     - 0.99984
     - 0.075%
     - sigma within 1%
     - met
   * - Pair Gm (uS)
     - ddcc, DDCC1
     - 0.3727 and 0.3728
     - 0.08% and 0.09%
     - about 0.2 to 0.3
     - 0.35 to 0.39 by 4.1 MOhm of rppd, as the design review's finding 13 gives it
   * - x-stage gm (uS)
     - ddcc, DDCC1
     - 0.561
     - 0.16%
     - >= 1
     - unmet, listed in ``signoff/pending``
   * - Input offset at x (mV)
     - ddcc_out, DDCC3
     - 1.13
     - 2.02
     - sigma <= 2.5
     - met
   * - Gm ratio of the two pairs
     - ddcc_out, DDCC3
     - 1.0000
     - 0.095%
     - sigma within 1%
     - met

The plan asked for an x-stage gm of at least 1 uS in DDCC1 and DDCC2 for the phase margin. Into the 8 MOhm line the runs point the other way: attempt 1 of the input range (0.87 uS at ss) came with less loop gain and more offset, attempt 2 (0.69 uS) left DDCC1 at 58.8 deg on the schematic, with the larger gm as the likely cause, and the margin rose as the Miller capacitance was cut and as the drops of 45 and 80 mV brought the gm to 0.56 uS. ddcc alone in DDCC1's role now reads 72.3 to 76.7 deg, and the filter's worst loop 67.3 deg (``make signoff`` at commit e7481db) by an inductor break at xs, which takes the xs gate's load off x, so DDCC1 and DDCC2 read high. The margin that the budget served is met directly, and the figure stays listed as unmet, because more gm would cost the copy error and the margin that the rows hold.

Bench rule that missed an error on standard error
   The mismatch rule kept ngspice's standard error in a file of its own, because its notes could land inside a printed figure, but looked for errors only in the output. ngspice writes some errors only to standard error: a probe deck that prints a missing vector ran through the cell-bench rule with the warning only there. The cell-bench rule also merged the two streams, and a solver warning once cut the name of gm_ratio in a DDCC block run at ff (a design run of ``make build/cells/ff/ddcc.log``), while the numbers were unchanged. Both rules now keep standard error apart and look for errors in both files, and the crossings table reads the failure of a cell run from both. The DDCC block bench gave the same figures at tt and ff before and after, and ``make ddcc-mismatch`` the figures of the table above (design runs at commit 9dea802 with these changes).

Real-number model and trim logic
--------------------------------

Model reading 0.3 to 0.5% low with a resistive x output
   The first cut of the model gave DDCC1 and DDCC2 one pole and a resistive x output. Against the transistors it read f0 and the BP peak gain 0.3 to 0.5% low, because the closed-loop output impedance of x at 1 kHz is about 7 kOhm + j150 kOhm, inductive as the loop gain falls, and moves the phase at x by about 1 deg into the 8 MOhm line. The x output is now RX in series with LX parallel to RP, fitted from the block run of the integrator role, and the loop got a second-order term because the voltage behind that impedance rises by about 0.1% at 1 kHz. The model bench reads both errors within 0.1% at every corner since.

tau_z ill-conditioned in the fit of Iz/Ix
   Fitting the z transfer with tau_z free returned 3.1 us and a negative gate capacitance, because the copied capacitive current and the low-pass cancel to first order and the fit can trade one against the other. tau_z is now measured from v(za)/v(cc) in the same block run, and only the copied capacitance is fitted.

Integrator phase of the role run and of the DDCC block bench
   The model bench's role run of DDCC1 uses the filter's own bias cell and reads an integrator phase of +0.28 deg at tt and code 13. The DDCC block bench, with ideal 100 nA and 60 nA sources, reads -0.024 deg. The model takes its figures from the role run, whose bias is the one in the filter.

Model distortion at fast nine times the transistors'
   The first pair tables were swept with cc held, so the whole differential current of the swept pair ran through the fold cascodes and the mirror (about 19 nA of 40 nA at 0.1 V), and the tables flattened at about 0.28 V where the fold cascode cut off. In the filter's loop the two pairs' currents cancel before the fold, so that curvature never reaches x, but the model's loop put it back. At fast the even part of x at 0.1 V read +247 uV from the tables against +23 uV from the closed loop, and ``make model-thd`` gave 0.095% at 100 mV against the transistors' 0.011%. The tables are now x of the closed loop in the integrator role against y1 - y2 and against y3, and the model reads 0.0105% at fast, 0.0156% at tt (transistors 0.0169%) and 0.0199% at slow (transistors 0.0349%), from the model THD testbench at each corner on the extracted DDCC's parameters. The rest of the slow corner's distortion comes from a part that the model does not hold.

Tones that never settled on the fixed-step model
   The logic testbench first stepped its input sine at the model's own 10 ns step with a frequency that gave no whole number of steps per period. Near the -3 dB points the demodulated gain then wandered by more than its settling tolerance of 2e-5 and the search never ended. The input now steps every 1 us with a whole number of steps in every period.

Synthesis mapped for speed with a target of 0 ps
   The stock flow finds synthesis's target period in the SDC by the name clk_period. With the period given only in create_clock, synthesis ran with a target of 0 and mapped for speed. The SDC now sets clk_period to 50 ns first.

First cut
---------

DDCC latched with x at vdd (ff, 85 C)
   The operating point settled with x at the supply and cc near ground. With xs at vdd the source of the xs pair rose above the fold node, so the signal finger conducted backwards and the loop turned positive. The fold degeneration was halved to 1 MOhm and vcp was raised (XMB4 1/8), so the fold nodes sit about 0.13 V under vdd and no input within the rails can lift a source above them.

Systematic offset of 18 mV with 400 nA in the x stage
   Seen in a design run. The plain bottom mirror of the fold saw different drain voltages on its two sides, because cc sits at the x-stage gate voltage, which follows ibx. The mirror was cascoded (XMN3, XMN4) and given a self-cascode bias (XMB6, XMB8).

Phase margin of 28 to 45 deg into 2 pF
   Seen in design runs. First the gate capacitance of large x and z devices on cc outgrew the 35 fF Miller capacitor, so the dominant pole was grounded. Then a long bottom mirror (0.5/40) put its gate pole near 200 kHz, on the path of xs. The x devices were made small (0.5/2), the mirror was shortened to 0.4/12 with twice its current, and the 100 kOhm source resistor of the NMOS x device was removed, because it held gm near 4 uS whatever ibx was. In place, ``signoff sim`` of the stability bench at tt gave DDCC3 54 deg with ibx3 = 400 nA, so ibx3 is 1.2 uA; the signoff run at commit 9c39415 reads 61.1 deg worst (fast).

Offset of -66 mV for DDCC1 at ff
   Seen in a design run. At 85 C and ff the NMOS x device needs only 0.1 V of gate voltage at 60 nA, which put the mirror cascode on cc into triode. A narrower device (W/L = 0.25) lifts cc above the cascode drop in every corner.

z output resistance of 170 MOhm
   Seen in a design run. The self-cascode that biases the x-stage cascodes gave too little drain voltage in weak inversion. Longer bottom devices (0.3/20) and 3 um cascodes raised it to about 540 MOhm at tt in a design run. The NMOS half still limited it: at 76 nA the kit's NMOS x copy showed gds of 98 nS and its 3 um cascode 51 nS in the operating point, while the PMOS half reached 57 GOhm. Through the loss at n2, n1 followed vin by about R2 times the z conductance, which held the LP gain 1.5 to 2% low and took the same share off the -vin term of HP, BS and AP, so the response row stayed at 0.052 at fast. The sources of the NMOS x device and its z copy now come out of the DDCC as ports (nx, nz, with nr for the bias replica), and DDCC1 and DDCC2 get 2 MOhm of rppd there (8 MOhm on nr at a quarter of the current). The source resistance multiplies the output resistance of the copy by about 1 + gm R, near 4.6 at 60 nA. DDCC3 and DDCC4 have the ports grounded, because 1.2 uA through 2 MOhm would not fit and DDCC3 needs the full gm for its phase margin.

Lead of the rppd line larger in place than in the single-DDCC run
   A single DDCC into ten rppd sections cancelled its lead with 0.38 pF from cc to x, but the whole filter needed about 0.66 pF for a BP peak gain of 1. DDCC1's lag turned out to set the BP phase at the centre frequency and DDCC2's the peak gain and Q, so they were given separate capacitors (11 um and 29 um squares), which brought the response row at tt from 0.062 to 0.043 (``signoff sim`` of the response bench at tt). Both were later replaced by the lag_bank cells below.

Response missed at slow and fast with a fixed lag
   With one Miller capacitor for each of DDCC1 and DDCC2, the response row read 0.142 at slow and 0.095 at fast (signoff run at commit ac3c336). The trimmed line is 18% shorter at slow (code 2) and 29% longer at fast (code 28) than at code 13, and its lead grows about with the square of the length, while the lag stayed fixed. Scaling both capacitors by 0.55 at slow and 1.4 at fast brought those corners to 0.036 and 0.054 (response bench runs by hand). The capacitors are now lag_bank cells, a fixed 85 fF plus five binary units of 7.4 fF a code step switched by the trim bits. With the source resistors above, the loss at n1 and n2 fell and less lag was needed for DDCC2, while DDCC1 needed more to hold the BP phase at the centre frequency steady across codes. DDCC1 has two banks and DDCC2 three, and R0 and the trim offset were retuned so that tt still trims to code 13. The row reads 0.025, 0.045 and 0.019 at tt, slow and fast (signoff run at commit 9c39415).

Trim aimed the wrong way
   The threshold offset was first subtracted. A part whose centre frequency is exactly 1 kHz reads the offset itself at 1 kHz, so the thresholds must move with it, and the generator adds the offset. A test pins the direction.

Bias mirrors 10 to 24% off
   The kit's lv devices have an Early voltage of about 4 V even at 10 um, so plain long mirrors copied badly. The bias cell uses self-cascode NMOS and PMOS references and cascoded outputs, within 0.3% at the three corners (bias block bench).

Filter resistor 1.15% low
   The rppd model widens the line by 12 nm and adds 70 Ohm at each end. trim_res computes its lengths with an effective width of 0.512 um.

LP offset of 290 mV at 3 sigma
   Signoff run at commit ac3c336. The z copy error is gm of the x devices times their threshold mismatch, about 1.8 uS times several mV with the small devices that the phase margin of DDCC3 needs. This is design-review finding 2. The source resistors of DDCC1 and DDCC2 bring the row to 193 mV (signoff run at commit 9c39415), and the rest is set by the fold, as the attempts below show. It stays open in ``signoff/pending``.

Attempts on the q and lp_offset rows
   Three changes were tried on the first cut, before the lag banks. The first two were taken out again, and the third was kept later for the z output resistance. The figures come from ``signoff sim signoff/biquad.toml BENCH --corner CORNER`` runs of the changed cells.

   1. Larger NMOS x devices (1/4) with 40 nA in the x stages of DDCC1 and DDCC2 and 45 fF of Miller capacitance. Q at tt kept a sigma of 0.08 over the ten samples, Q at slow reached 1.28, LP offset came to 202 mV at 3 sigma, and the trimmed f0 at fast, 85 C fell to -4.2%.
   2. A 1:3 current split with 5 MOhm between the tails, so that the ratio of Gm between the two pairs of a DDCC depends on rppd rather than on the threshold of a 2 um2 finger. Q at tt improved to a sigma of 0.05 to 0.06, but the source capacitance with 5 MOhm gives back the undegenerated gm near 1 MHz, and the loop gain of DDCC3 rose above 1 again there (phase margin -34 deg).
   3. The sources of the NMOS x device and its z copy brought out as ports, with 2 MOhm of rppd each for DDCC1 and DDCC2. LP offset fell only from about 95 to 64 mV sigma and Q kept a sigma of 0.10 at tt. With the lag banks the same change now serves the response row, and the signoff run at commit 9c39415 reads Q from 0.90 to 1.31 and an LP offset of 193 mV at 3 sigma.

   The third attempt shows that the fold and its mirror set most of the offset. Their current error is divided by the Gm of 42 nS, and any Gm of the Miller-compensated cell must stay below 1/R1 for its lag to reach the rppd lead. The fold carries at least about 0.75 V times Gm, so the input offset is about 0.75 V times the relative mismatch of the fold sources, tens of mV. The offsets move n2 and x1 by 100 to 250 mV in some samples, which shifts the z stacks off their operating point and moves Q. Meeting both rows needs a compensation that draws no current from x, so that Gm can be large. That is the next change to the DDCC.

   After the source resistors, the DC offsets at n1, n2 and x1 of the samples fell to about 50 mV, and the Q spread stayed (0.91 to 1.25 at tt, sample 5 the highest at code 19, ``signoff sim`` of the q bench at commit e5605da). The damping term of DDCC1 is its gain from y1 - y2, GmA/GmB, and Q follows GmB/GmA. Each Gm is the share of its pair current that the 1 um signal finger takes from its 9 um dump fingers, and in weak inversion that share moves by about dVT/(n UT), some 30% per 10 mV. With 2 um2 fingers the ratio of the two pairs spreads by about 10% sigma, which is the Q spread seen. Larger fingers (4/8 and 36/8) cut it but load every filter node with about 2 pF of gate, and a 1:3 split with 5 MOhm gave back the undegenerated gm near 1 MHz (attempt 2). The Q row needs a Gm that a resistor ratio sets, which is the same change to the DDCC that the offset needs.

