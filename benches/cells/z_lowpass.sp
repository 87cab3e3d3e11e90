* z_lowpass Rg and tau_z at codes 0, 13 and 31, with za near vdd - 0.35 V as at the copy gate

vsup vdd 0 {vdd}
vhigh high 0 {vdd}
vhold hold 0 {vdd-0.35}

* rg, za held and cc stepped around it
vstep drive hold 0
vrg0 drive cc_r0 0
xrg0 cc_r0 hold 0 0 0 0 0 vdd 0 z_lowpass
vrg13 drive cc_r13 0
xrg13 cc_r13 hold 0 high high 0 high vdd 0 z_lowpass
vrg31 drive cc_r31 0
xrg31 cc_r31 hold high high high high high vdd 0 z_lowpass

* tau_z, cc driven from a low impedance and the copy gate on za
vac0 src0 hold dc 0 ac 1
rdrive0 src0 cc_t0 100
xtau0 cc_t0 za_t0 0 0 0 0 0 vdd 0 z_lowpass
cgate0 za_t0 vdd 0.3p

vac13 src13 hold dc 0 ac 1
rdrive13 src13 cc_t13 100
xtau13 cc_t13 za_t13 0 high high 0 high vdd 0 z_lowpass
cgate13 za_t13 vdd 0.3p

vac31 src31 hold dc 0 ac 1
rdrive31 src31 cc_t31 100
xtau31 cc_t31 za_t31 high high high high high vdd 0 z_lowpass
cgate31 za_t31 vdd 0.3p

.control
* slope over +-10 mV, so leakage into the string drops out
dc vstep -10m 10m 20m
let rg_code0_mohm = 20m/(i(vrg0)[1] - i(vrg0)[0])/1meg
let rg_code13_mohm = 20m/(i(vrg13)[1] - i(vrg13)[0])/1meg
let rg_code31_mohm = 20m/(i(vrg31)[1] - i(vrg31)[0])/1meg
print rg_code0_mohm rg_code13_mohm rg_code31_mohm

ac lin 1 1k 1k
let tau_code0_us = -tan(ph(v(za_t0)/v(cc_t0)))/(2*pi*1k)/1u
let tau_code13_us = -tan(ph(v(za_t13)/v(cc_t13)))/(2*pi*1k)/1u
let tau_code31_us = -tan(ph(v(za_t31)/v(cc_t31)))/(2*pi*1k)/1u
let tau_ratio_31_0 = tau_code31_us/tau_code0_us
print tau_code0_us tau_code13_us tau_code31_us tau_ratio_31_0
.endc

.end
