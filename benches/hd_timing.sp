* hd against the rising edge of stb, comparator and clock generator
.param vdd=3.3 vddd=1.2
.param tperiod=200n thigh={0.45*200n - 2n}

vvdd vdd 0 pwl(0 0 0.3u {vdd})
vvddd vddd 0 pwl(0 0 0.3u {vddd})
ven ens 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren ens en 1k
vclk clks 0 pulse(0 {vdd} 0.1u 2n 2n {thigh} {tperiod})
rclk clks clk 1k

xbias vdd 0 en ibn ibp ibc rdy ulumap_bias
xclock vdd 0 vddd ibc clk en rdy ph1 ph1b ph2 ph2b run runb stb rund ulumap_clockgen
xcomparator vdd 0 vddd g ph2 ph2b runb h hd ulumap_comparator

* state toggles across the threshold at the start of every phase 2, the worst case for hold
vg gs 0 pulse({vdd/2 - 0.3} {vdd/2 + 0.3} {0.1u + 0.45*200n} 2n 2n {200n - 2n} 400n)
rg gs g 1k

* loads of the next stages
xpibn ibn ibn vdd vdd sg13_hv_pmos w=2u l=2u
xnibp ibp ibp 0 0 sg13_hv_nmos w=1u l=2u
xcph1 ph1 0 cparasitic c=30f
xcph1b ph1b 0 cparasitic c=30f
xcph2 ph2 0 cparasitic c=30f
xcph2b ph2b 0 cparasitic c=30f
xcrun run 0 cparasitic c=20f
xcrunb runb 0 cparasitic c=20f
rplate h plate 2k
xcplate1 plate 0 cap_cmim w=9.43u l=9.43u ; plate b path, c2 through its gate
xcplate2 plate 0 cap_cmim w=9.43u l=9.43u
xcplate3 plate 0 cap_cmim w=9.43u l=9.43u
xch h 0 cparasitic c=20f
xchd hd 0 cparasitic c=10f
xcstb stb 0 cparasitic c=10f
xcrund rund 0 cparasitic c=10f

.tran 0.2n 9u 0 1n

.control
save vddd stb hd rund
run
write hd_timing.raw v(vddd) v(stb) v(hd) v(rund)
.endc
.end
