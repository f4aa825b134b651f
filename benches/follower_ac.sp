* follower loop gain through the core at the phase 1 load
.include ../cells/ulumap_bias.sp
.param vdd=3.3

vvdd vdd 0 {vdd}
ven ens 0 {vdd}
ren ens en 1k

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

* loop broken at fb: dc through the inductor, ac through the capacitor
vac inj 0 dc 0 ac 1

* low end of the range
xbias1 vdd 0 en ibn1 ibp1 ibc1 rdy1 ulumap_bias
xtimer1 ibc1 ibc1 vdd vdd sg13_hv_pmos w=1u l=4u
vin1 in1 0 0.5
rin1 in1 vf1 1k
xcore1 vdd 0 ibn1 ibp1 ph1 ph1b ph2 ph2b run runb hb vf1 vg1 fb1 ulumap_core
lbreak1 vg1 fb1 1g
cbreak1 fb1 inj 1
xcvg1a vg1 0 cap_cmim w=5.77u l=5.77u
xcvg1b vg1 0 cap_cmim w=5.77u l=5.77u
xcin1 vg1 0 cparasitic c=5f

* middle
xbias2 vdd 0 en ibn2 ibp2 ibc2 rdy2 ulumap_bias
xtimer2 ibc2 ibc2 vdd vdd sg13_hv_pmos w=1u l=4u
vin2 in2 0 {vdd/2}
rin2 in2 vf2 1k
xcore2 vdd 0 ibn2 ibp2 ph1 ph1b ph2 ph2b run runb hb vf2 vg2 fb2 ulumap_core
lbreak2 vg2 fb2 1g
cbreak2 fb2 inj 1
xcvg2a vg2 0 cap_cmim w=5.77u l=5.77u
xcvg2b vg2 0 cap_cmim w=5.77u l=5.77u
xcin2 vg2 0 cparasitic c=5f

* high end of the range
xbias3 vdd 0 en ibn3 ibp3 ibc3 rdy3 ulumap_bias
xtimer3 ibc3 ibc3 vdd vdd sg13_hv_pmos w=1u l=4u
vin3 in3 0 {vdd-0.5}
rin3 in3 vf3 1k
xcore3 vdd 0 ibn3 ibp3 ph1 ph1b ph2 ph2b run runb hb vf3 vg3 fb3 ulumap_core
lbreak3 vg3 fb3 1g
cbreak3 fb3 inj 1
xcvg3a vg3 0 cap_cmim w=5.77u l=5.77u
xcvg3b vg3 0 cap_cmim w=5.77u l=5.77u
xcin3 vg3 0 cparasitic c=5f

.ac dec 40 1k 10g

.control
run
let lg1 = -v(vg1)/v(fb1)
let lg2 = -v(vg2)/v(fb2)
let lg3 = -v(vg3)/v(fb3)
let db1 = db(lg1)
let db2 = db(lg2)
let db3 = db(lg3)
let ph1deg = 180/pi*cph(lg1)
let ph2deg = 180/pi*cph(lg2)
let ph3deg = 180/pi*cph(lg3)
meas ac dc_gain_low_db find db1 at=1k
meas ac dc_gain_mid_db find db2 at=1k
meas ac dc_gain_high_db find db3 at=1k
meas ac crossover_low_hz when db1=0 fall=1
meas ac crossover_mid_hz when db2=0 fall=1
meas ac crossover_high_hz when db3=0 fall=1
meas ac phase_low find ph1deg when db1=0 fall=1
meas ac phase_mid find ph2deg when db2=0 fall=1
meas ac phase_high find ph3deg when db3=0 fall=1
let margin_low = 180 + phase_low
let margin_mid = 180 + phase_mid
let margin_high = 180 + phase_high
compose margins values $&margin_low $&margin_mid $&margin_high
let phase_margin_deg = vecmin(margins)
print margin_low margin_mid margin_high
print phase_margin_deg
.endc
.end
