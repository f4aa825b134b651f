* whole circuit, clock stopped high for 4 us with f leaking to vss, then restarted
.include ../cells/ulumap.sp
.param vdd=3.3 vddd=1.2
.param tperiod=200n thigh={0.45*200n - 2n}
* run rises near 1.6 us, so the stop comes about ten periods later
.param tstop={0.1u + 18*200n + 45n} trestart={0.1u + 38*200n + 45n}

vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.5u {vddd})

ven ens 0 pwl(0 0 1u 0 1.002u {vdd})
ren ens en 1k

* the bench clock is held high between tstop and trestart, both in the middle of a high phase
vclkrun clkrun 0 pulse(0 {vdd} 0.1u 2n 2n {thigh} {tperiod})
bclk clks 0 v = (time > {tstop} && time < {trestart}) ? {vdd} : v(clkrun)
rclk clks clk 1k

xchip vdd vddd 0 en clk h vg hd stb rund vf end ulumap

* leak on f during the stop only, far above the junction leakage so that 4 us show what a long stop does
vleakgate leakgate 0 pwl(0 0 {tstop} 0 {tstop + 2n} {vdd} {trestart} {vdd} {trestart + 2n} 0)
xleakswitch leak leakgate 0 0 sg13_hv_nmos w=1u l=0.45u
rleak vf leak 3meg

xcvg1 vg 0 cap_cmim w=5.77u l=5.77u
xcvg2 vg 0 cap_cmim w=5.77u l=5.77u
xch h 0 cparasitic c=20f
xchd hd 0 cparasitic c=10f
xcstb stb 0 cparasitic c=10f
xcrund rund 0 cparasitic c=10f
xcend end 0 cparasitic c=10f

.tran 0.5n {trestart + 0.6u + 202*200n} 0 2n

.control
save vdd h clk xchip.ph1 xchip.run

* start-up, stop and restart at the sign-off tolerances, the bits after the restart at the map deck's options
* With those options from the start, the ss_cold run stopped 1.95 us into the stop, as the clock-loss timer trips.
stop when time=8.8u
run
option reltol=1e-3 trtol=10 vntol=1e-6
resume
write clock_stop.raw v(vdd) v(h) v(clk) v(xchip.ph1) v(xchip.run)
.endc
.end
