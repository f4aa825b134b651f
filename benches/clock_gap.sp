* non-overlap gap of the phases, whole circuit, three periods after the start-up
.include ../cells/ulumap.sp

.param vdd=3.3 vddd=1.2 fclk=5e6
.param tperiod={1/fclk} thigh={0.45/fclk - 2n}
* run rises near 1.6 us, so the three periods judged, from 2.5 us on, are well clear of the preset
.param tstop={2.52u + 3/fclk}

vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.5u {vddd})

ven ens 0 pwl(0 0 1u 0 1.002u {vdd})
ren ens en 1k
vclk clks 0 pulse(0 {vdd} 0.1u 2n 2n {thigh} {tperiod})
rclk clks clk 1k

xchip vdd vddd 0 en clk h vg hd stb rund vf end ulumap

* pin loads, as in the map bench
xcvg1 vg 0 cap_cmim w=5.77u l=5.77u
xcvg2 vg 0 cap_cmim w=5.77u l=5.77u
xch h 0 cparasitic c=20f
xchd hd 0 cparasitic c=10f
xcstb stb 0 cparasitic c=10f
xcrund rund 0 cparasitic c=10f
xcend end 0 cparasitic c=10f

.tran 0.5n {tstop} 0 2n

.control
save vdd clk xchip.run xchip.ph1 xchip.ph1b xchip.ph2 xchip.ph2b
run

let n = length(time)
let t_end = time[n - 1]
let vdd_level = v(vdd)[n - 1]
let half = 0.5 * vdd_level

meas tran t_clk1 when v(clk)=half rise=1
meas tran t_clk2 when v(clk)=half rise=2
meas tran t_run when v(xchip.run)=half rise=1
let period = t_clk2 - t_clk1
let first = t_clk1 + (floor((t_end - t_clk1) / period) - 3) * period
if t_run gt first - period
  echo "clock_gap: RUN rose at $&t_run s, less than a period before the measured periods, no figure"
  quit 1
end

* crossings of every phase line, interpolated between time points
* A switch is a transmission gate, so the 10/90 % reading takes a true line at 10 % and its complement at 90 % of VDD.
let level_50_ph1 = half
let level_50_ph2 = half
let level_50_ph1b = half
let level_50_ph2b = half
let level_10_ph1 = 0.1 * vdd_level
let level_10_ph2 = 0.1 * vdd_level
let level_10_ph1b = 0.9 * vdd_level
let level_10_ph2b = 0.9 * vdd_level
let ta = time[0, n - 2]
let tb = time[1, n - 1]
foreach line ph1 ph1b ph2 ph2b
  let s = v(xchip.$line)
  let sa = s[0, n - 2]
  let sb = s[1, n - 1]
  foreach reading 50 10
    let level = level_{$reading}_{$line}
    let up_{$line}_{$reading} = (sa lt level) * (sb ge level)
    let down_{$line}_{$reading} = (sa ge level) * (sb lt level)
    let at_{$line}_{$reading} = ta + (level - sa) * (tb - ta) / (sb - sa + (sb eq sa))
  end
end

* Each gap runs from the later off edge of the old pair to the earlier on edge of the new one, in each of the last
* three full periods. A crossing missing from its half period reads 1 s.
let gap_12_50 = vector(3)
let gap_21_50 = vector(3)
let gap_12_10 = vector(3)
let gap_21_10 = vector(3)
let missing = 0
let k = 0
while k lt 3
  let t_start = first + k * period
  let t_mid = t_start + 0.25 * period
  let in_a = (ta ge t_start) * (ta lt t_mid)
  let in_b = (ta ge t_mid) * (ta lt t_start + period)
  foreach reading 50 10
    foreach line ph1 ph1b ph2 ph2b
      foreach edge up down
        let hit = {$edge}_{$line}_{$reading} * in_a
        let a_{$edge}_{$line} = vecmin(at_{$line}_{$reading} * hit + (hit eq 0))
        let hit = {$edge}_{$line}_{$reading} * in_b
        let b_{$edge}_{$line} = vecmin(at_{$line}_{$reading} * hit + (hit eq 0))
      end
    end

    * the control language has no two-argument min and max, so they are written with abs
    let off2 = (a_down_ph2 + a_up_ph2b + abs(a_down_ph2 - a_up_ph2b)) / 2
    let on1 = (a_up_ph1 + a_down_ph1b - abs(a_up_ph1 - a_down_ph1b)) / 2
    let off1 = (b_down_ph1 + b_up_ph1b + abs(b_down_ph1 - b_up_ph1b)) / 2
    let on2 = (b_up_ph2 + b_down_ph2b - abs(b_up_ph2 - b_down_ph2b)) / 2
    let gap_21_{$reading}[k] = on1 - off2
    let gap_12_{$reading}[k] = on2 - off1
    let missing = missing + (off2 ge 1) + (off1 ge 1) + (a_up_ph1 ge 1) + (a_down_ph1b ge 1) + (b_up_ph2 ge 1) + (b_down_ph2b ge 1)
  end
  let k = k + 1
end

if missing gt 0
  echo "clock_gap: a phase line missed its edge in a half period, no figure"
  quit 1
end

let gap_ph1_ph2 = vecmin(gap_12_50) * 1e9
let gap_ph2_ph1 = vecmin(gap_21_50) * 1e9
let gap_ph1_ph2_10 = vecmin(gap_12_10) * 1e9
let gap_ph2_ph1_10 = vecmin(gap_21_10) * 1e9
echo "gap_ns_ph1_ph2 = $&gap_ph1_ph2"
echo "gap_ns_ph2_ph1 = $&gap_ph2_ph1"
echo "gap_ns_ph1_ph2_10 = $&gap_ph1_ph2_10"
echo "gap_ns_ph2_ph1_10 = $&gap_ph2_ph1_10"
.endc
.end
