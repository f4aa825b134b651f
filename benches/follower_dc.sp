* follower dc transfer through the core, phase 1 held
.param vdd=3.3

vvdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xbias vdd 0 en ibn ibp ibc rdy ulumap_bias
xtimer ibc ibc vdd vdd sg13_hv_pmos w=1u l=4u ; clock generator timer input

* phase 1 held, run high, plate b low
vhi hi 0 {vdd}
vlo lo 0 0
rph1 hi ph1 1k
rph1b lo ph1b 1k
rph2 lo ph2 1k
rph2b hi ph2b 1k
rrun hi run 1k
rrunb lo runb 1k
rhb lo hb 1k

vin vin 0 1.65
rin vin vf 1k
xcore vdd 0 ibn ibp ph1 ph1b ph2 ph2b run runb hb vf vg vg ulumap_core
xcvg1 vg 0 cap_cmim w=5.77u l=5.77u ; 50 fF, with the next the 100 fF pin load
xcvg2 vg 0 cap_cmim w=5.77u l=5.77u
xcin vg 0 cparasitic c=5f ; comparator input

.dc vin 0.45 {vdd-0.45} 5m

.control
run
write follower_dc.raw v(vf) v(vg)
let vdd_high = v(vdd)[0] - 0.5
let gain = deriv(v(vg)) / deriv(v(vf))
meas dc gain_min min gain from=0.5 to=$&vdd_high
meas dc gain_max max gain from=0.5 to=$&vdd_high
.endc
.end
