Micropower universal biquad, datasheet
======================================

The macro is a 1 kHz, Q = 1 voltage-mode universal biquad on IHP SG13G2. Every figure below is from the schematic netlists (no layout yet) and names its run. The ``signoff run`` figures are from commit 9c39415; the per-mode errors are from ``make demo`` (the response bench at tt) at the same commit.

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
     - 0.021
   * - 001
     - BP
     - s (w0/Q) / D(s)
     - 0.013
   * - 010
     - HP, inverting
     - -s^2 / D(s)
     - 0.014
   * - 011
     - BS, inverting
     - -(s^2 + w0^2) / D(s)
     - 0.010
   * - 1xx
     - AP, inverting
     - -(s^2 - s w0/Q + w0^2) / D(s)
     - 0.025

At tt the fitted centre frequency is 1002.1 Hz with Q = 1.012 at code 13. At slow (code 2) the worst error is 0.045 and at fast (code 27) 0.019 (``signoff run``).

.. image:: response_tt.png

Trimmed centre frequency
------------------------

The part is trimmed once at 27 C and 1.2 V, then measured at every combination of -20, 27 and 85 C with 1.08, 1.2 and 1.32 V. The worst error is +1.65% (slow, -20 C, 1.32 V); the typical corner reads code 13, slow code 2 and fast code 27.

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
     - 0.06 to 0.14%
     - tt to slow
   * - Worst DDCC phase margin in place
     - 61.1 deg
     - fast
   * - Start-up to within 1 mV of the final output
     - 1.6 to 2.4 ms
     - fast to slow
   * - Output noise, BP, 10 Hz to 10 kHz, estimated from .noise
     - 0.83 to 0.92 mV rms
     - slow to fast
   * - LP output offset, 3 sigma
     - 193 mV
     - tt, 30 mismatch samples
   * - Q over mismatch
     - 0.90 to 1.31
     - all corners, 10 samples each

The offset and the Q spread over mismatch are outside the specification in this first cut; their causes are in the design notes.
