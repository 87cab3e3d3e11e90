* amux2 on-resistance and isolation over vdd/2 +- 0.2 V

vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
vofs in mid 0

* sel low passes a
vsela sela 0 0
rsela sela sela_pin 1k
xpassa in qa sela_pin outa vdd 0 amux2
vforcea outa in 1m
vquieta qa mid 0

* sel high passes b
vselb selb 0 {vdd}
rselb selb selb_pin 1k
xpassb qb in selb_pin outb vdd 0 amux2
vforceb outb in 1m
vquietb qb mid 0

.control
dc vofs -0.2 0.2 0.01
let ron_a_max_kohm = vecmax(1m/abs(i(vforcea)))/1k
let ron_b_max_kohm = vecmax(1m/abs(i(vforceb)))/1k
let ioff_max_pa = vecmax(abs(i(vquieta)) + abs(i(vquietb)))/1p
print ron_a_max_kohm ron_b_max_kohm ioff_max_pa
.endc

.end
