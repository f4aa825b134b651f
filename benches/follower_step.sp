* follower 1.2 v steps through the core at the phase 1 load
.param vdd=3.3
.param low=0.5 high={vdd-0.5}

vvdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k
xbias vdd 0 en ibn ibp ibc rdy ulumap_bias
xtimer ibc ibc vdd vdd sg13_hv_pmos w=1u l=4u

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

* rising and falling steps at the low end, then at the high end
vin vin 0 pwl(0 {low} 1u {low} 1.001u {low+1.2} 2u {low+1.2} 2.001u {low}
+ 3u {low} 3.001u {high-1.2} 4u {high-1.2} 4.001u {high} 5u {high} 5.001u {high-1.2} 6u {high-1.2})
rin vin vf 1k
xcore vdd 0 ibn ibp ph1 ph1b ph2 ph2b run runb hb vf vg vg ulumap_core
xcvg1 vg 0 cap_cmim w=5.77u l=5.77u
xcvg2 vg 0 cap_cmim w=5.77u l=5.77u
xcin vg 0 cparasitic c=5f

.tran 0.1n 6u 0 0.5n

.control
save vg vf vdd
run
write follower_step.raw v(vf) v(vg)
meas tran final1 avg v(vg) from=1.8u to=1.99u
meas tran final2 avg v(vg) from=2.8u to=2.99u
meas tran final3 avg v(vg) from=4.8u to=4.99u
meas tran final4 avg v(vg) from=5.8u to=5.99u
let error1 = abs(v(vg) - final1)
let error2 = abs(v(vg) - final2)
let error3 = abs(v(vg) - final3)
let error4 = abs(v(vg) - final4)
meas tran settled1 when error1=1m cross=last from=1u to=1.99u
meas tran settled2 when error2=1m cross=last from=2u to=2.99u
meas tran settled3 when error3=1m cross=last from=4u to=4.99u
meas tran settled4 when error4=1m cross=last from=5u to=5.99u
let rise_low_ns = (settled1 - 1u)*1e9
let fall_low_ns = (settled2 - 2u)*1e9
let rise_high_ns = (settled3 - 4u)*1e9
let fall_high_ns = (settled4 - 5u)*1e9
compose times values $&rise_low_ns $&fall_low_ns $&rise_high_ns $&fall_high_ns
let settle_ns = vecmax(times)
print rise_low_ns fall_low_ns rise_high_ns fall_high_ns
print settle_ns
.endc
.end
