* phase split of the clock generator alone: skew between the true and complement outputs
.include ../cells/ulumap_clockgen.sp
.param vdd=3.3

vvdd vdd 0 {vdd}

* 10 MHz square wave with real edges, through two minimum gates as from the non-overlap nor
vin ins 0 pulse(0 {vdd} 10n 1n 1n 48n 100n)
rin ins ina 1k
xi0 ina inb vdd 0 ulumap_clockgen_inv
xi1 inb in vdd 0 ulumap_clockgen_inv
xsplit in ph phb vdd 0 ulumap_clockgen_split

* the phase lines' load, as the driver is sized for
xcph ph 0 cparasitic c=30f
xcphb phb 0 cparasitic c=30f

.tran 0.05n 200n 0 0.2n

.control
run
let half = v(vdd)[0] / 2
meas tran t_ph_rise when v(ph)=half rise=1 td=100n
meas tran t_phb_fall when v(phb)=half fall=1 td=100n
meas tran t_ph_fall when v(ph)=half fall=1 td=100n
meas tran t_phb_rise when v(phb)=half rise=1 td=100n
let skew_on_ps = (t_ph_rise - t_phb_fall) * 1e12
let skew_off_ps = (t_ph_fall - t_phb_rise) * 1e12
print skew_on_ps skew_off_ps
.endc
.end
