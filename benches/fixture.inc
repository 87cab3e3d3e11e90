* mid-supply reference and input source impedance
* the reference and the pin levels follow vdd, so a supply ramp takes them along
emid mid 0 vdd 0 0.5
rsource sig vin 10k

* bias reference, kept off the vdd source
iref 0 ibias 1u

xdut vdd 0 ibias vin vout vcm m2 m1 m0 t4 t3 t2 t1 t0 biquad
cload vout 0 2p

* trim pins
.param trim_bit4={floor(code/16)-2*floor(code/32)}
.param trim_bit3={floor(code/8)-2*floor(code/16)}
.param trim_bit2={floor(code/4)-2*floor(code/8)}
.param trim_bit1={floor(code/2)-2*floor(code/4)}
.param trim_bit0={code-2*floor(code/2)}
etrim4 t4_drive 0 vdd 0 {trim_bit4}
etrim3 t3_drive 0 vdd 0 {trim_bit3}
etrim2 t2_drive 0 vdd 0 {trim_bit2}
etrim1 t1_drive 0 vdd 0 {trim_bit1}
etrim0 t0_drive 0 vdd 0 {trim_bit0}
rtrim4 t4_drive t4 1k
rtrim3 t3_drive t3 1k
rtrim2 t2_drive t2 1k
rtrim1 t1_drive t1 1k
rtrim0 t0_drive t0 1k

* mode pins, driven from m2_drive to m0_drive
rmode2 m2_drive m2 1k
rmode1 m1_drive m1 1k
rmode0 m0_drive m0 1k
