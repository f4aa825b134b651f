* ulumap map, whole circuit from enable through 200 iterations
.include ../cells/ulumap.sp

.param vdd=3.3 vddd=1.2 fclk=5e6
.param tperiod={1/fclk} thigh={0.45/fclk - 2n}
* run rises near 1.6 us; the fit needs the preset sample and 203 more, so the run ends 204 periods after 2.4 us
.param periods=204
.param tstop={2.4u + periods/fclk}

* supplies ramp from zero, so the first operating point is the unpowered one
vvdd vdd 0 pwl(0 0 0.5u {vdd})
vvddd vddd 0 pwl(0 0 0.5u {vddd})

* enable and clock through 1 kohm, 45 % high
ven ens 0 pwl(0 0 1u 0 1.002u {vdd})
ren ens en 1k
vclk clks 0 pulse(0 {vdd} 0.1u 2n 2n {thigh} {tperiod})
rclk clks clk 1k

xchip vdd vddd 0 en clk h vg hd stb rund vf end ulumap

* pin loads
xcvg1 vg 0 cap_cmim w=5.77u l=5.77u ; 50 fF
xcvg2 vg 0 cap_cmim w=5.77u l=5.77u
xch h 0 cparasitic c=20f
xchd hd 0 cparasitic c=10f
xcstb stb 0 cparasitic c=10f
xcrund rund 0 cparasitic c=10f
xcend end 0 cparasitic c=10f

.tran 0.5n {tstop} 0 2n

.control
* node c of the drawn core is xcore.xswitch_c in the extracted netlist and xcore.xswitch.c in the schematic
save vdd vddd vg h hd stb rund xchip.ph1 xchip.run xchip.xcore.xswitch.c xchip.xcore.xswitch_c vf vvdd#branch

* start-up at the sign-off tolerances, the 204 periods after it at reltol = 1e-3, trtol = 10 and vntol = 1e-6
* At reltol = 1e-3 the start-up edges of RDY and the run synchroniser stop runs with a timestep too small.
* The 2 ns step limit stays: with a 10 ns limit, trtol = 10 stopped two runs of 25 in CI (design notes, CPU time of the long runs).
stop when time=2.4u
run
option reltol=1e-3 trtol=10 vntol=1e-6
resume
write map.raw
.endc
.end
