* capacitance of node f over the state range, phase 1 held
.param vdd=3.3 share=0
.param level={0.5 + share*(vdd - 1)}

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

vin vin 0 dc {level} ac 1
rin vin vf 1k
xcore vdd 0 ibn ibp ph1 ph1b ph2 ph2b run runb hb vf vg vg ulumap_core
xcvg1 vg 0 cap_cmim w=5.77u l=5.77u
xcvg2 vg 0 cap_cmim w=5.77u l=5.77u
xcin vg 0 cparasitic c=5f

.ac lin 1 1meg 1meg

.control
let found = vector(11)
let index = 0
foreach share 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alterparam share = $share
  reset
  run
  let found[index] = -imag(i(vin))/(2*pi*1e6)*1e15
  let index = index + 1
end
let cin_min_ff = vecmin(found)
let cin_max_ff = vecmax(found)
let cin_variation_ff = cin_max_ff - cin_min_ff
print found
print cin_min_ff cin_max_ff cin_variation_ff
.endc
.end
