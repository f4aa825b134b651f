* minimum gates
.subckt ulumap_clockgen_inv in out vdd vss
xn out in vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xp out in vdd vdd sg13_hv_pmos w=0.9u l=0.4u ; 3:1 for equal edges
.ends ulumap_clockgen_inv

* phase driver, sub-ns edges into 30 ff
.subckt ulumap_clockgen_driver in out vdd vss
xn out in vss vss sg13_hv_nmos w=1.2u l=0.45u ng=2 ; sub-ns edges into 30 fF
xp out in vdd vdd sg13_hv_pmos w=3.6u l=0.4u ng=4 ; 3:1 to the nmos
.ends ulumap_clockgen_driver

* two-input gates, stacks widened
.subckt ulumap_clockgen_nand2 a b out vdd vss
xna out a mid vss sg13_hv_nmos w=0.6u l=0.45u ; stacked, twice minimum
xnb mid b vss vss sg13_hv_nmos w=0.6u l=0.45u ; stacked, twice minimum
xpa out a vdd vdd sg13_hv_pmos w=0.9u l=0.4u ; as the inverter
xpb out b vdd vdd sg13_hv_pmos w=0.9u l=0.4u ; as the inverter
.ends ulumap_clockgen_nand2

.subckt ulumap_clockgen_nor2 a b out vdd vss
xna out a vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xnb out b vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xpa mid a vdd vdd sg13_hv_pmos w=1.8u l=0.4u ; stacked, twice the inverter pmos
xpb out b mid vdd sg13_hv_pmos w=1.8u l=0.4u ; stacked, twice the inverter pmos
.ends ulumap_clockgen_nor2

* falling-edge flip-flop with asynchronous clear, minimum devices
* master transparent while ck is high; the clear forces the master through the nand and the slave through the nor
* each keeper has its clocked device next to the stored node: with the clocked device at the rail, the node between the
* two devices floated while both were off and was pushed past the rail through the clocked device's overlap capacitance
.subckt ulumap_clockgen_dff d ck ckb clr clrb q vdd vss
xtmn d ck m1 vss sg13_hv_nmos w=0.3u l=0.45u ; minimum pass gate
xtmp d ckb m1 vdd sg13_hv_pmos w=0.6u l=0.4u ; minimum pass gate
xgm m1 clrb m2 vdd vss ulumap_clockgen_nand2
xfmp2 fm1 m2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u ; minimum keeper
xfmp1 m1 ck fm1 vdd sg13_hv_pmos w=0.3u l=0.4u ; minimum keeper, clocked device next to the stored node
xfmn1 m1 ckb fm2 vss sg13_hv_nmos w=0.3u l=0.45u ; minimum keeper, clocked device next to the stored node
xfmn2 fm2 m2 vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum keeper

xtsn m2 ckb s1 vss sg13_hv_nmos w=0.3u l=0.45u ; minimum pass gate
xtsp m2 ck s1 vdd sg13_hv_pmos w=0.6u l=0.4u ; minimum pass gate
xgs s1 clr q vdd vss ulumap_clockgen_nor2
xfsp2 fs1 q vdd vdd sg13_hv_pmos w=0.3u l=0.4u ; minimum keeper
xfsp1 s1 ckb fs1 vdd sg13_hv_pmos w=0.3u l=0.4u ; minimum keeper, clocked device next to the stored node
xfsn1 s1 ck fs2 vss sg13_hv_nmos w=0.3u l=0.45u ; minimum keeper, clocked device next to the stored node
xfsn2 fs2 q vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum keeper
.ends ulumap_clockgen_dff

* phase buffer with matched true and complement outputs
* the pass gate stands in for one inverter delay; no cross-coupled pair, so no node is fought over
.subckt ulumap_clockgen_split in out outb vdd vss
xin early in vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xip early in vdd vdd sg13_hv_pmos w=1.5u l=0.4u ; 5:1, its rise matches the pass gate's fall: edges within 30 ps at the four corners
xtn in vdd late vss sg13_hv_nmos w=0.3u l=0.45u ; always-on pass gate, one inverter delay
xtp in vss late vdd sg13_hv_pmos w=0.9u l=0.4u ; always-on pass gate, one inverter delay
xdo early out vdd vss ulumap_clockgen_driver
xdb late outb vdd vss ulumap_clockgen_driver
.ends ulumap_clockgen_split

.subckt ulumap_clockgen_delay in out vdd vss
* rppd and mim rc sets most of the gap. it moves less over the corners than a gate chain would.
* with 26 kohm and 150 ff the gap is 3.2 ns at ff_cold and 5.7 ns at ss_hot.
xr in slow vss rppd w=0.5u l=50u ; 26 kohm, most of the gap
xc slow vss cap_cmim w=10u l=10u ; 150 fF with the rppd
xi slow out vdd vss ulumap_clockgen_inv
.ends ulumap_clockgen_delay

.subckt ulumap_clockgen_end VDD VSS VDDD IBC EN END

* enable inverter
xein enb EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xeip enb EN VDD VDD sg13_hv_pmos w=0.9u l=0.4u ; 3:1 for equal edges

* vddd level detector
* At 0.625 uA the narrow nmos sits near the current at which its falling mobility makes up for its
* falling threshold, so the trip moves little with temperature. IBC's own spread over the resistor corners remains.
xlp vddd_low IBC VDD VDD sg13_hv_pmos w=5u l=4u ng=5 ; 5:8 of ibc, 0.625 ua, fingers as the ibc reference
xln vddd_low VDDD VSS VSS sg13_hv_nmos w=0.3u l=2.5u ; narrow, trip at 0.84 to 0.92 v over the corners

* vddd valid delay
* About 12 nA into 450 fF reaches the vdd/2 trip 58 to 70 us after the detector over the corners.
* The leakage of every device on vddd_ramp stays under 1 % of that current at 125 C.
xlr vddd_ramp IBC VDD VDD sg13_hv_pmos w=1u l=40u ; 1:80 of ibc, about 12 na
xlc vddd_ramp VSS cap_cmim w=17.3u l=17.3u ; 450 fF
xlz vddd_ramp vddd_low VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum, restarts the delay while vddd is low
xle vddd_ramp enb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum, holds the delay while en is low
xlt vddd_wait vddd_ramp VSS VSS sg13_hv_nmos w=0.3u l=2u ; long against crowbar current
xltp vddd_wait vddd_ramp VDD VDD sg13_hv_pmos w=1.2u l=2u ; 4:1 to the nmos, trip near vdd/2
* The weak pull-up snaps the ramp to vdd once the inverter starts to switch. Left alone, a ramp this
* slow holds the inverter near its trip for microseconds, and such a ramp once stopped a run on a timestep failure.
xlh vddd_ramp vddd_wait VDD VDD sg13_hv_pmos w=0.3u l=2u ; weak, minimum width

* release
xgna end_vdd vddd_wait VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xgnb end_vdd enb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xgpa end_stack vddd_wait VDD VDD sg13_hv_pmos w=1.8u l=0.4u ; stacked, twice the inverter pmos
xgpb end_vdd enb end_stack VDD sg13_hv_pmos w=1.8u l=0.4u ; stacked, twice the inverter pmos

* core domain copy
xv5n end_early end_vdd VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xv5p end_early end_vdd VDDD VDDD sg13_hv_pmos w=0.9u l=0.4u ; 3:1 for equal edges
xv6n END end_early VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xv6p END end_early VDDD VDDD sg13_hv_pmos w=0.9u l=0.4u ; 3:1 for equal edges

xw_vddd_low vddd_low VSS cparasitic c=2f
xw_vddd_ramp vddd_ramp VSS cparasitic c=3f
xw_vddd_wait vddd_wait VSS cparasitic c=1f
.ends ulumap_clockgen_end

.subckt ulumap_clockgen VDD VSS VDDD IBC CLK EN RDY PH1 PH1B PH2 PH2B RUN RUNB STB RUND END

* clock input
xck1 CLK ckb VDD VSS ulumap_clockgen_inv
xck2 ckb ck VDD VSS ulumap_clockgen_inv

* enable and clear
* EN passes an input buffer first, so the gate charge of the nand does not load the pin.
xei EN enb VDD VSS ulumap_clockgen_inv
xeb enb enbuf VDD VSS ulumap_clockgen_inv
xer enbuf RDY enrdyb VDD VSS ulumap_clockgen_nand2
xed enrdyb enrdy VDD VSS ulumap_clockgen_inv
xcl enrdyb fire clrb VDD VSS ulumap_clockgen_nor2
xcli clrb clr VDD VSS ulumap_clockgen_inv

* run synchroniser on the falling clock edge
xs1 enrdy ck ckb clr clrb sync VDD VSS ulumap_clockgen_dff
xs2 sync ck ckb clr clrb running VDD VSS ulumap_clockgen_dff

* clock-loss timer
* each capacitor charges while clk sits at one level and is emptied on the other level.
* 1:8 of ibc into one 133 ff unit reaches the vdd/2 trip in about 1.9 us.
xpd IBC IBC VDD VDD sg13_hv_pmos w=8u l=4u ng=8 ; long for matching at 0.125 ua a unit
xpa rampa IBC VDD VDD sg13_hv_pmos w=1u l=4u ; 1:8 of ibc, 0.125 ua
xpb rampb IBC VDD VDD sg13_hv_pmos w=1u l=4u ; 1:8 of ibc, 0.125 ua
xca rampa VSS cap_cmim w=9.43u l=9.43u ; 133 fF ramp
xcb rampb VSS cap_cmim w=9.43u l=9.43u ; 133 fF ramp
xna rampa ckb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum, empties 133 ff within a ns
xnb rampb ck VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum, empties 133 ff within a ns
xda firea rampa VSS VSS sg13_hv_nmos w=0.3u l=2u ; 4:1 trips near vdd/2, long against crowbar current
xdap firea rampa VDD VDD sg13_hv_pmos w=1.2u l=2u ; 4:1 to the nmos
xdb fireb rampb VSS VSS sg13_hv_nmos w=0.3u l=2u ; as xda
xdbp fireb rampb VDD VDD sg13_hv_pmos w=1.2u l=2u ; 4:1 to the nmos
* weak pull-ups snap a tripped ramp to vdd and end the crowbar current.
* without them the ff_cold transient stopped on a timestep failure at the trip.
xha rampa firea VDD VDD sg13_hv_pmos w=0.3u l=2u ; weak, minimum width
xhb rampb fireb VDD VDD sg13_hv_pmos w=0.3u l=2u ; weak, minimum width
xfi firea fireb fire VDD VSS ulumap_clockgen_nand2

* non-overlap
xpr ckb running phase1 VDD VSS ulumap_clockgen_nand2
xprb phase1 phase2 VDD VSS ulumap_clockgen_inv
xn1 phase2 late2 on1 VDD VSS ulumap_clockgen_nor2
xn2 phase1 late1 on2 VDD VSS ulumap_clockgen_nor2
xo1 on1 PH1 PH1B VDD VSS ulumap_clockgen_split
xo2 on2 PH2 PH2B VDD VSS ulumap_clockgen_split
xd1 PH1B late1 VDD VSS ulumap_clockgen_delay
xd2 PH2B late2 VDD VSS ulumap_clockgen_delay

* run outputs
xr1 running runb_early VDD VSS ulumap_clockgen_inv
xr2 runb_early run_early VDD VSS ulumap_clockgen_inv
xr3 runb_early RUN VDD VSS ulumap_clockgen_driver
xr4 run_early RUNB VDD VSS ulumap_clockgen_driver

* core domain copies
xv1 PH1B stb_early VDDD VSS ulumap_clockgen_inv
xv2 stb_early STB VDDD VSS ulumap_clockgen_inv
xv3 running rund_early VDDD VSS ulumap_clockgen_inv
xv4 rund_early RUND VDDD VSS ulumap_clockgen_inv

* core domain enable, held until vddd is valid
xend VDD VSS VDDD IBC EN END ulumap_clockgen_end

xw_ck ck VSS cparasitic c=4f
xw_ckb ckb VSS cparasitic c=4f
xw_clr clr VSS cparasitic c=3f
xw_enbuf enbuf VSS cparasitic c=2f
xw_clrb clrb VSS cparasitic c=3f
xw_running running VSS cparasitic c=2f
xw_ibc IBC VSS cparasitic c=5f ; route from the bias block
xw_rampa rampa VSS cparasitic c=2f
xw_rampb rampb VSS cparasitic c=2f
xw_phase1 phase1 VSS cparasitic c=2f
xw_phase2 phase2 VSS cparasitic c=2f
xw_late1 late1 VSS cparasitic c=2f
xw_late2 late2 VSS cparasitic c=2f
.ends ulumap_clockgen
