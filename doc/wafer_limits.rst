Wafers at the process limits
============================

The filter's f0 follows the product of its rppd resistors and MIM capacitors, and the trim code moves both
resistors over +-24%. Each wafer below puts the rppd sheet resistance, the rppd line width and the MIM area
capacitance at a limit of the SG13G2 Process Specification (Rev. 1.2), section 2.8 Rppd (sheet resistance 235
to 285 Ohm per square, line width delta -24 to 36 nm about a 6 nm target) and section 2.12 MIM Capacitor
(specific area capacitance 1.35 to 1.65 fF/um2). All eight run at typical transistors, 27 C and 1.2 V, by
``make wafer-limits``. The DDCC is simulated as extracted from its layout (capacitance only) and the other
blocks as schematics, as in ``signoff/biquad.toml``.

The kit's resistor and capacitor corner libraries set the sheet resistance and the area capacitance as the
parameters rsh_rppd and cap_carea. A later .param overrides them, so each wafer is a corner of
``runs/wafer.toml`` whose parameters follow the libraries in the header. The line width can't be moved that
way, because the width delta of the rppd model (xw) is a number in a model card that the kit places inside
the rppd subcircuit. ``benches/wafer.py`` therefore adds the corner's rppd_dw to the w of every rppd instance,
in copies of the cell netlist and of the top level, and leaves the drawn lengths alone. The model already
holds the 6 nm target, so rppd_dw is -30 or +30 nm. The MIM perimeter capacitance stays typical, because the
document gives it no limits.

The bench then runs the trim bench unchanged. It reads the BP phase at 1 kHz at code 13, gets the code from
the trim_calc RTL as the harness does at every sign-off corner, and measures the BP centre frequency at that
code. The code must not be clipped at 0 or 31, and f0 must stay within the f0 limit below.

Results
-------

Run of ``make wafer-limits`` on 2026-12-25, on commit 7459d63. It took 3.6 minutes.

Limits, from the rows of ``runs/wafer.toml``: wafer_f0 -3 to 3 %, wafer_clipped <= 0.

.. list-table::
   :header-rows: 1

   * - Wafer
     - Sheet (Ohm/sq)
     - rppd_dw (nm)
     - MIM (fF/um2)
     - Phase at code 13 (deg)
     - Code
     - Clipped
     - f0 (Hz)
     - f0 error (%)
     - Status
   * - sheet_low_narrow_mim_low
     - 235
     - -30
     - 1.35
     - 15.722
     - 23
     - no
     - 995.98
     - -0.40
     - met
   * - sheet_low_narrow_mim_high
     - 235
     - -30
     - 1.65
     - -6.3467
     - 10
     - no
     - 1000.9
     - +0.09
     - met
   * - sheet_low_wide_mim_low
     - 235
     - 30
     - 1.35
     - 27.524
     - 31
     - yes
     - 1009.2
     - +0.92
     - missed (wafer_clipped)
   * - sheet_low_wide_mim_high
     - 235
     - 30
     - 1.65
     - 7.2515
     - 17
     - no
     - 1007.8
     - +0.78
     - met
   * - sheet_high_narrow_mim_low
     - 285
     - -30
     - 1.35
     - -6.0156
     - 10
     - no
     - 999.05
     - -0.10
     - met
   * - sheet_high_narrow_mim_high
     - 285
     - -30
     - 1.65
     - -26.966
     - 0
     - yes
     - 990.94
     - -0.91
     - missed (wafer_clipped)
   * - sheet_high_wide_mim_low
     - 285
     - 30
     - 1.35
     - 7.3615
     - 17
     - no
     - 1005.7
     - +0.57
     - met
   * - sheet_high_wide_mim_high
     - 285
     - 30
     - 1.65
     - -14.827
     - 5
     - no
     - 1012.5
     - +1.25
     - met

Failed runs
-----------

Every run finished and printed its figures.
