Micropower universal biquad, datasheet
======================================

The macro is a 1 kHz, Q = 1 voltage-mode universal biquad on IHP SG13G2. Every figure below comes from one ``make signoff`` at commit 26c7a81, with every analog block as transistors: the DDCC as extracted from its layout (capacitance only), the other blocks as schematics.

Conditions
----------

Unless stated otherwise: vdd = 1.2 V, 27 C, typical process, ibias = 1 uA into the pin, vin fed through 10 kOhm from vdd/2 plus the signal, mode and trim pins driven through 1 kOhm, vout loaded with 2 pF, trim at the code that trim_calc computes for the part.

Pins
----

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
     - filter input, a DDCC gate through a transmission gate
   * - vout
     - analog
     - out
     - vdd/2 +- 150 mV
     - filter output, up to 2 pF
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
     - resistor trim code, R = R0 (0.76 + 0.015484 code)

Transfer functions
------------------

With D(s) = s^2 + s w0/Q + w0^2, w0 = 1/sqrt(R1 R2 C1 C2) and Q = sqrt(R1 C1/(R2 C2)). The error column is the worst complex error against the ideal function with f0 and Q fitted from the BP response, from 100 Hz to 3 kHz.

.. list-table::
   :header-rows: 1

   * - m[2:0]
     - Response
     - Transfer function
     - Worst error at tt
   * - 000
     - LP
     - w0^2 / D(s)
     - 0.005
   * - 001
     - BP
     - s (w0/Q) / D(s)
     - 0.016
   * - 010
     - HP, inverting
     - -s^2 / D(s)
     - 0.036
   * - 011
     - BS, inverting
     - -(s^2 + w0^2) / D(s)
     - 0.034
   * - 1xx
     - AP, inverting
     - -(s^2 - s w0/Q + w0^2) / D(s)
     - 0.039

At tt the fitted centre frequency is 1009.2 Hz with Q = 0.991 at code 12. At slow (code 2) the worst error is 0.044 and at fast (code 27) 0.036. The largest errors lie at the top of the band (3 kHz) in the modes with a passband there, where the output DDCC's own lag shows.

.. image:: response_tt.png

Trimmed centre frequency
------------------------

The part is trimmed once at 27 C and 1.2 V, then measured at every combination of -20, 27 and 85 C with 1.08, 1.2 and 1.32 V. The centre frequency stays within -1.39% and +1.57% (tt, -20 C, 1.32 V) of 1 kHz. The typical corner reads code 12, slow code 2 and fast code 27.

.. image:: trim_f0.png

The trim register resets to 13. The tester reads the computed code back and stores it in the non-volatile memory of the host chip, which must write it back through load after every reset and power-up.

Characteristics
---------------

Minimum and maximum are over the three corners (tt, slow, fast) and, where stated, the mismatch samples.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical (tt)
     - Maximum
     - Unit
   * - Supply current, bias reference excluded
     -
     - 6.9
     -
     - uA
   * - THD, BP, 100 mV peak at 1 kHz
     - 0.011
     - 0.017
     - 0.035
     - %
   * - Q, 10 mismatch samples at each corner
     - 0.991
     - 0.991
     - 0.997
     -
   * - LP output offset, 30 mismatch samples at tt (mean 1.8 mV, sigma 3.1 mV)
     - -7.4
     -
     - 11.0
     - mV, mean -+ 3 sigma
   * - Worst DDCC phase margin in place, at the trimmed code and codes 0 and 31
     - 58.1
     - 59.7
     -
     - deg
   * - Start-up to within 1 mV of the final output
     - 1.61
     - 1.92
     - 2.18
     - ms
   * - Output noise, BP, 10 Hz to 10 kHz, estimated from .noise
     - 146
     - 156
     - 168
     - uV rms

The noise is an estimate from ngspice's .noise analysis and misses the 60 uV stretch goal. Behaviour at the crossings of the specification's ranges (slow transistors with hot or best-case passives and the like) is recorded in ``doc/crossings.rst``, and trimming at the process limits of rppd and MIM in ``doc/wafer_limits.rst``.

DDCC layout
-----------

One DDCC cell, 320 by 321 um, serves all four roles. Both input pairs are common-centroid and cross-coupled, the x device and its z copy are interleaved with dummies at the ends, matched resistors lie side by side as serpentines, and guard rings with substrate and well ties surround each group. ``signoff run signoff/ddcc.toml`` at commit 26c7a81 finds no error in the kit's KLayout DRC deck, matches the layout to the schematic, and reads a phase margin of 62.6 deg (fast) to 79.2 deg (slow) for the extracted cell alone in DDCC3's role, into 2 pF.

.. image:: ddcc_layout.png

