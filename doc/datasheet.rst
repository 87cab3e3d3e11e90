Micropower universal biquad, datasheet
======================================

The macro is a 1 kHz, Q = 1 voltage-mode universal biquad on IHP SG13G2. Every figure below is from the schematic netlists (no layout yet) and names its run. The ``signoff run`` figures are from commit a458759; the per-mode errors are from ``make demo`` (the response bench at tt) at the same commit.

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
     - 0.040
   * - 001
     - BP
     - s (w0/Q) / D(s)
     - 0.014
   * - 010
     - HP, inverting
     - -s^2 / D(s)
     - 0.041
   * - 011
     - BS, inverting
     - -(s^2 + w0^2) / D(s)
     - 0.018
   * - 1xx
     - AP, inverting
     - -(s^2 - s w0/Q + w0^2) / D(s)
     - 0.028

At tt the fitted centre frequency is 1003.1 Hz with Q = 1.021 at code 13. The LP, HP and BS errors are mostly gains about 1.5% off. The output resistance of the z copies lets n1 follow vin slightly at low frequency. At slow (code 2) the worst error is 0.037 and at fast (code 28) 0.052 (``signoff run``), the latter just outside the specification's 0.05.

.. image:: response_tt.png

Trimmed centre frequency
------------------------

The part is trimmed once at 27 C and 1.2 V, then measured at every combination of -20, 27 and 85 C with 1.08, 1.2 and 1.32 V. The worst error is -1.91% (fast, 85 C, 1.2 V); the typical corner reads code 13, slow code 2 and fast code 28.

.. image:: trim_f0.png

The trim register resets to 13. The tester reads the computed code back and stores it in the non-volatile memory of the host chip, which must write it back through load after every reset and power-up.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Where
   * - Supply current, bias reference excluded
     - 11.3 uA
     - tt
   * - THD, BP, 100 mV peak at 1 kHz
     - 0.19 to 0.24%
     - tt to slow
   * - Worst DDCC phase margin in place
     - 60.9 deg
     - fast
   * - Start-up to within 1 mV of the final output
     - 2.0 to 2.4 ms
     - tt to slow
   * - Output noise, BP, 10 Hz to 10 kHz, estimated from .noise
     - 0.99 to 1.24 mV rms
     - slow to fast
   * - LP output offset, 3 sigma
     - 227 mV
     - tt, 30 mismatch samples
   * - Q over mismatch
     - 0.76 to 1.21
     - all corners, 10 samples each

The offset, the Q spread and the response at slow and fast are outside the specification in this first cut; their causes are in the design notes.
