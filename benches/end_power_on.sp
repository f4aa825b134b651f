* END at power-up, bias and clock generator with three supply orders
.include ../cells/ulumap_bias.sp
.include ../cells/ulumap_clockgen.sp
.param vdd=3.3 vddd=1.2

* a: vdd and en first, vddd ramps in 0.5 us
vvdd_a vdd_a 0 pwl(0 0 0.5u {vdd})
vvddd_a vddd_a 0 pwl(0 0 3u 0 3.5u {vddd})
ven_a ens_a 0 pwl(0 0 1u 0 1.002u {vdd})
ren_a ens_a en_a 1k
vclk_a clks_a 0 0
rclk_a clks_a clk_a 1k
xbias_a vdd_a 0 en_a ibn_a ibp_a ibc_a rdy_a ulumap_bias
xclock_a vdd_a 0 vddd_a ibc_a clk_a en_a rdy_a ph1_a ph1b_a ph2_a ph2b_a run_a runb_a stb_a rund_a end_a ulumap_clockgen
xcend_a end_a 0 cparasitic c=10f

* b: as a, with a 100 us vddd ramp
vvdd_b vdd_b 0 pwl(0 0 0.5u {vdd})
vvddd_b vddd_b 0 pwl(0 0 3u 0 103u {vddd})
ven_b ens_b 0 pwl(0 0 1u 0 1.002u {vdd})
ren_b ens_b en_b 1k
vclk_b clks_b 0 0
rclk_b clks_b clk_b 1k
xbias_b vdd_b 0 en_b ibn_b ibp_b ibc_b rdy_b ulumap_bias
xclock_b vdd_b 0 vddd_b ibc_b clk_b en_b rdy_b ph1_b ph1b_b ph2_b ph2b_b run_b runb_b stb_b rund_b end_b ulumap_clockgen
xcend_b end_b 0 cparasitic c=10f

* c: vddd first, then vdd with en low, en at 8 us
vvdd_c vdd_c 0 pwl(0 0 2u 0 2.5u {vdd})
vvddd_c vddd_c 0 pwl(0 0 0.5u {vddd})
ven_c ens_c 0 pwl(0 0 8u 0 8.002u {vdd})
ren_c ens_c en_c 1k
vclk_c clks_c 0 0
rclk_c clks_c clk_c 1k
xbias_c vdd_c 0 en_c ibn_c ibp_c ibc_c rdy_c ulumap_bias
xclock_c vdd_c 0 vddd_c ibc_c clk_c en_c rdy_c ph1_c ph1b_c ph2_c ph2b_c run_c runb_c stb_c rund_c end_c ulumap_clockgen
xcend_c end_c 0 cparasitic c=10f

* d: leakage and charging current of the delay node, held below its trip at vdd/3 with every supply up
* The mirror of d1 is off with its gate at vdd, so its source current is the leakage of every device on the node.
* d2 takes its ibc from a bias and a reference as in the clock generator.
vvdd_d vdd_d 0 {vdd}
vvddd_d vddd_d 0 {vddd}
xbias_d vdd_d 0 vdd_d ibn_d ibp_d ibc_d rdy_d ulumap_bias
xref_d ibc_d ibc_d vdd_d vdd_d sg13_hv_pmos w=8u l=4u ng=8
xend_d1 vdd_d 0 vddd_d vdd_d vdd_d end_d1 ulumap_clockgen_end
xend_d2 vdd_d 0 vddd_d ibc_d vdd_d end_d2 ulumap_clockgen_end
vhold_d1 xend_d1.vddd_ramp 0 {vdd / 3}
vhold_d2 xend_d2.vddd_ramp 0 {vdd / 3}

.control
save vdd_a vddd_a end_a vddd_b end_b xclock_b.xend.vddd_low vdd_c en_c end_c rdy_c vhold_d1#branch vhold_d2#branch
* A 20 ns step limit stopped the run with a timestep too small while VDD ramped, at the fs crossing
* at -40 C and 3.0 V, so the limit is 10 ns. The run goes on past the slow ramp's END edge.
tran 10n 200u 0 10n

let vdd_level = vecmax(v(vdd_a))
let vddd_level = vecmax(v(vddd_a))

* first instants, taken from the waveforms; a miss leaves 1 s, never an old value
let t_vddd90_a = vecmin(time * (v(vddd_a) ge 0.9 * vddd_level) + 1 * (v(vddd_a) lt 0.9 * vddd_level))
let t_end_a = vecmin(time * (v(end_a) ge 0.5 * vddd_level) + 1 * (v(end_a) lt 0.5 * vddd_level))

let ramp_b = time ge 3u
let low_b = ramp_b * (v(xclock_b.xend.vddd_low) lt 0.5 * vdd_level)
let t_trip_b = vecmin(time * low_b + 1 * (low_b eq 0))
let t_end_b = vecmin(time * (v(end_b) ge 0.5 * vddd_level) + 1 * (v(end_b) lt 0.5 * vddd_level))
let t_vddd90_b = vecmin(time * (v(vddd_b) ge 0.9 * vddd_level) + 1 * (v(vddd_b) lt 0.9 * vddd_level))
let vddd_trip = vecmax(v(vddd_b) * (time le t_trip_b))
let before_b = (time ge 2.5u) * (time le 3u)
let armed_b = vecmin(v(xclock_b.xend.vddd_low) * before_b + 10 * (before_b eq 0))

let t_en_c = vecmin(time * (v(en_c) ge 0.5 * vdd_level) + 1 * (v(en_c) lt 0.5 * vdd_level))
let t_end_c = vecmin(time * (v(end_c) ge 0.5 * vddd_level) + 1 * (v(end_c) lt 0.5 * vddd_level))
let early_end = vecmax(v(end_c) * (time lt t_en_c))
let after_en_c = time gt t_en_c
let rdy_high_c = after_en_c * (v(rdy_c) ge 0.5 * vdd_level)
let t_rdy_c = vecmin(time * rdy_high_c + 1 * (rdy_high_c eq 0))

* source currents of the held node, taken at the end of the run
let last = length(time) - 1
let leak_d = -i(vhold_d1)[last]
let charge_d = i(vhold_d2)[last] + leak_d

let end_low_fast = (t_end_a - t_vddd90_a) * 1e6
let end_low_slow = (t_end_b - t_vddd90_b) * 1e6
let end_low_trip = (t_end_b - t_trip_b) * 1e6
let trip_mv = vddd_trip * 1e3
let early_mv = early_end * 1e3
let end_after_en = (t_end_c - t_en_c) * 1e6
let rdy_after_en = (t_rdy_c - t_en_c) * 1e6
let leak_pa = leak_d * 1e12
let charge_na = charge_d * 1e9
let leak_share = abs(leak_d) / charge_d

* print a figure only when the run reached its end and every instant that it uses was found
let t_last = time[length(time) - 1]
if t_last lt 199.9u
  echo "end_power_on: the transient stopped at $&t_last s, no figure"
  quit 1
end
if (t_vddd90_a lt 1) & (t_end_a lt 1)
  echo "end_low_us_fast_ramp = $&end_low_fast"
else
  echo "end_power_on: END or VDDD of the fast ramp never crossed, no figure"
end
* on this ramp END rises before VDDD reaches 90 %, so the hold is also given from the detector's trip
if (t_vddd90_b lt 1) & (t_end_b lt 1)
  echo "end_low_us_slow_ramp = $&end_low_slow"
else
  echo "end_power_on: END or VDDD of the slow ramp never crossed, no figure"
end
if (t_trip_b lt 1) & (t_end_b lt 1) & (armed_b gt 0.5 * vdd_level)
  echo "end_low_us_slow_trip = $&end_low_trip"
  echo "vddd_trip_mv = $&trip_mv"
else
  echo "end_power_on: no detector trip or END edge on the slow ramp, no figure"
end
if (t_en_c lt 1) & (t_end_c gt t_en_c) & (t_end_c lt 1)
  echo "early_end_mv = $&early_mv"
  echo "end_after_en_us = $&end_after_en"
else
  echo "end_power_on: END did not follow EN with vddd first, no figure"
end
if t_rdy_c lt 1
  echo "rdy_after_en_us = $&rdy_after_en"
else
  echo "end_power_on: RDY did not rise with vddd first, no figure"
end
if charge_d gt 0
  echo "ramp_charge_na = $&charge_na"
  echo "ramp_leak_pa = $&leak_pa"
  echo "ramp_leak_share = $&leak_share"
else
  echo "end_power_on: no charging current on the delay node, no figure"
end
.endc

.end
