* mode_decoder truth table and idle current, each select line loaded by an amux2

vsup vdd 0 {vdd}
vdecoder vdec 0 {vdd}
vmid mid 0 {vdd/2}

* all eight codes, 200 ns each, through 1 kOhm with 1 ns edges
vm0 m0_drive 0 pulse(0 {vdd} 199.5n 1n 1n 199n 400n)
vm1 m1_drive 0 pulse(0 {vdd} 399.5n 1n 1n 399n 800n)
vm2 m2_drive 0 pulse(0 {vdd} 799.5n 1n 1n 799n 1600n)
rm0 m0_drive m0 1k
rm1 m1_drive m1 1k
rm2 m2_drive m2 1k

xdecoder m2 m1 m0 s4 s3 s2 s1 vdec 0 mode_decoder

xmux1 mid mid s1 v1 vdd 0 amux2
xmux2 mid mid s2 v2 vdd 0 amux2
xmux3 mid mid s3 v3 vdd 0 amux2
xmux4 mid mid s4 v4 vdd 0 amux2

.control
tran 0.1n 1600n
* comparisons are written lt and gt because < and > redirect output in a control block
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let failures = 0
let idle_max_na = 0

let code = 0
while code lt 8
  let sample = (code + 1)*200n - 5n
  let start = sample - 100n
  meas tran level1 find v(s1) at=$&sample
  meas tran level2 find v(s2) at=$&sample
  meas tran level3 find v(s3) at=$&sample
  meas tran level4 find v(s4) at=$&sample
  meas tran idle avg i(vdecoder) from=$&start to=$&sample

  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let want1 = (bit2 + bit1 + bit0) gt 0
  let want2 = (bit2 + bit0) eq 0
  let want3 = (bit2 + bit1) gt 0
  let want4 = bit2

  let failures = failures + (want1*(level1 lt high) + (1 - want1)*(level1 gt low))
  let failures = failures + (want2*(level2 lt high) + (1 - want2)*(level2 gt low))
  let failures = failures + (want3*(level3 lt high) + (1 - want3)*(level3 gt low))
  let failures = failures + (want4*(level4 lt high) + (1 - want4)*(level4 gt low))
  let idle_na = abs(idle)/1n
  if idle_na gt idle_max_na
    let idle_max_na = idle_na
  end
  let code = code + 1
end

print failures idle_max_na
.endc

.end
