* bias start-up
.param vdd=3.3

* supply ramp, then EN low from 70 us to 75 us
vsup vdd 0 pwl(0 0 1u 0 51u {vdd})
ven en_src 0 pwl(0 0 1u 0 51u {vdd} 70u {vdd} 70.002u 0 75u 0 75.002u {vdd})
ren en_src en 1k

xbias vdd 0 en ibn ibp ibc rdy ulumap_bias

* consumer loads
vm_ibn ibn_load ibn 0
xload_ibn ibn_load ibn_load vdd vdd sg13_hv_pmos w=10u l=2u
vm_ibp ibp ibp_load 0
xload_ibp ibp_load ibp_load 0 0 sg13_hv_nmos w=4u l=2u
vm_ibc ibc_load ibc 0
xload_ibc ibc_load ibc_load vdd vdd sg13_hv_pmos w=1u l=2u
xload_rdy_p rdy_b rdy vdd vdd sg13_hv_pmos w=0.6u l=0.4u
xload_rdy_n rdy_b rdy 0 0 sg13_hv_nmos w=0.3u l=0.45u

.control
save v(vdd) v(en) v(rdy) i(vsup) i(vm_ibn) i(vm_ibp) i(vm_ibc)
tran 10n 90u 0 20n

let vdd_level = vecmax(v(vdd))
let ibn_ua = i(vm_ibn) * 1e6
let ibp_ua = i(vm_ibp) * 1e6
let ibc_ua = i(vm_ibc) * 1e6
let own_ua = -i(vsup) * 1e6 - ibn_ua - ibp_ua - ibc_ua

* settled values just before EN falls and at the end of the run
meas tran ibn_ramp_ua avg ibn_ua from=68u to=70u
meas tran ibn_final_ua avg ibn_ua from=88u to=90u
meas tran ibp_final_ua avg ibp_ua from=88u to=90u
meas tran ibc_final_ua avg ibc_ua from=88u to=90u
meas tran own_final_ua avg own_ua from=88u to=90u

* reference instants, taken from the waveforms so a miss cannot leave an old value
let t_vdd90 = vecmin(time * (v(vdd) ge 0.9 * vdd_level) + 1 * (v(vdd) lt 0.9 * vdd_level))
let after_toggle = time ge 74u
let t_en = vecmin(time * after_toggle * (v(en) ge 0.5 * vdd_level) + 1 * (after_toggle * (v(en) ge 0.5 * vdd_level) eq 0))

* last sample that is not ready or not within 2 percent
let ramp_window = (time ge t_vdd90) * (time le 68u)
let ramp_bad = (v(rdy) lt 0.5 * vdd_level) + (abs(ibn_ua - ibn_ramp_ua) gt 0.02 * abs(ibn_ramp_ua))
let ramp_last = vecmax(time * ramp_window * (ramp_bad gt 0))
let en_window = (time ge t_en) * (time le 88u)
let en_bad = (v(rdy) lt 0.5 * vdd_level) + (abs(ibn_ua - ibn_final_ua) gt 0.02 * abs(ibn_final_ua))
let en_last = vecmax(time * en_window * (en_bad gt 0))

let ramp_us = (ramp_last - t_vdd90 + abs(ramp_last - t_vdd90)) * 0.5e6
let en_us = (en_last - t_en) * 1e6
let ready_us = ramp_us * (ramp_us ge en_us) + en_us * (en_us gt ramp_us)

* print only a figure that was measured: both instants found, both phases settled in their windows
let valid = (t_vdd90 lt 1) * (t_en lt 1) * (ramp_last lt 67.9u) * (en_last gt t_en) * (en_last lt 87.9u) * (ibn_final_ua gt 1) * (ibn_ramp_ua gt 1)
if valid > 0.5
  echo "ramp_us = $&ramp_us"
  echo "en_us = $&en_us"
  echo "ibn_ua = $&ibn_final_ua"
  echo "ibp_ua = $&ibp_final_ua"
  echo "ibc_ua = $&ibc_final_ua"
  echo "own_ua = $&own_final_ua"
  echo "ready_us = $&ready_us"
else
  echo "bias_start: reference did not settle, no figure"
end
.endc

.end
