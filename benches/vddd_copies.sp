* STB and RUND on a slow VDDD ramp, bias and clock generator
.include ../cells/ulumap_bias.sp
.include ../cells/ulumap_clockgen.sp
.param vdd=3.3 vddd=1.2

* vddd climbs from 0.5 v to its level over 8 us while the map clock runs
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.5u 0.5 2u 0.5 10u {vddd})

* EN falls and rises again on falling CLK edges, so RUND switches once more near 0.8 V of VDDD
ven ens 0 pwl(0 0 0.5u 0 0.502u {vdd} 5.9u {vdd} 5.902u 0 6.3u 0 6.302u {vdd})
ren ens en 1k
vclk clks 0 pulse(0 {vdd} 0 2n 2n 98n 200n)
rclk clks clk 1k

xbias vdd 0 en ibn ibp ibc rdy ulumap_bias
xclock vdd 0 vddd ibc clk en rdy ph1 ph1b ph2 ph2b run runb stb rund end ulumap_clockgen
xcstb stb 0 cparasitic c=10f
xcrund rund 0 cparasitic c=10f
xcend end 0 cparasitic c=10f

.control
save vddd clk run stb rund
tran 1n 11u 0 2n

let vdd_level = vecmax(v(clk))
let t_last = time[length(time) - 1]
if t_last lt 10.99u
  echo "vddd_copies: the transient stopped at $&t_last s, no figure"
  quit 1
end

* levels sampled 60 to 95 ns after each clock edge; near 0.8 V at ss_cold an edge of RUND takes about 45 ns
let phase = (time - 2n) - 200n * floor((time - 2n) / 200n)
let settled = ((phase ge 60n) & (phase le 95n)) | ((phase ge 160n) & (phase le 195n))
let rund_want = v(run) gt 0.5 * vdd_level
let stb_want = v(clk) lt 0.5 * vdd_level
let supply = v(vddd) + 1 * (v(vddd) lt 0.1)
let stb_error = abs(v(stb) - stb_want * v(vddd)) / supply * rund_want
let rund_error = abs(v(rund) - rund_want * v(vddd)) / supply
let bad = settled * ((stb_error gt 0.1) | (rund_error gt 0.1)) * (time ge 2u)

* the lowest vddd above which every settled level lies within 10 % of its rail
* STB is judged only while RUN is high, since phase 1 and STB are held during the preset.
let t_bad = vecmax(time * bad) + 2u * (vecmax(bad) eq 0)
let vddd_clean = vecmax(v(vddd) * (time le t_bad) * (time ge 2u))
let clean_mv = vddd_clean * 1e3

* the figure counts only if RUND fell with EN and came back, and STB kept toggling after it
let window_low = (time ge 5.95u) * (time le 6.3u)
let rund_dropped = vecmin(v(rund) + 10 * (window_low eq 0)) lt 0.1 * vecmin(v(vddd) + 10 * (window_low eq 0))
let vddd_last = v(vddd)[length(time) - 1]
let rund_back = v(rund)[length(time) - 1] gt 0.9 * vddd_last
let stb_late = vecmax(v(stb) * (time ge 10u)) - vecmin(v(stb) + 10 * (time lt 10u))
let stb_toggles = stb_late gt 0.9 * vddd_last
if (rund_dropped gt 0) & (rund_back gt 0) & (stb_toggles gt 0)
  echo "vddd_clean_mv = $&clean_mv"
else
  echo "vddd_copies: RUND or STB did not switch on the ramp, no figure"
end
.endc

.end
