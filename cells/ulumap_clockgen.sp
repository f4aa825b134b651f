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

* gates with widened stacks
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

.subckt ulumap_clockgen_nand3 a b c out vdd vss
xna out a mid1 vss sg13_hv_nmos w=0.9u l=0.45u ; stacked, three times minimum
xnb mid1 b mid2 vss sg13_hv_nmos w=0.9u l=0.45u ; stacked, three times minimum
xnc mid2 c vss vss sg13_hv_nmos w=0.9u l=0.45u ; stacked, three times minimum
xpa out a vdd vdd sg13_hv_pmos w=0.9u l=0.4u ; as the inverter
xpb out b vdd vdd sg13_hv_pmos w=0.9u l=0.4u ; as the inverter
xpc out c vdd vdd sg13_hv_pmos w=0.9u l=0.4u ; as the inverter
.ends ulumap_clockgen_nand3

.subckt ulumap_clockgen_nor3 a b c out vdd vss
xna out a vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xnb out b vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xnc out c vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xpa mid1 a vdd vdd sg13_hv_pmos w=2.7u l=0.4u ; stacked, three times the inverter pmos
xpb mid2 b mid1 vdd sg13_hv_pmos w=2.7u l=0.4u ; stacked, three times the inverter pmos
xpc out c mid2 vdd sg13_hv_pmos w=2.7u l=0.4u ; stacked, three times the inverter pmos
.ends ulumap_clockgen_nor3

* out = not (a and b or c)
.subckt ulumap_clockgen_aoi21 a b c out vdd vss
xna out a mid vss sg13_hv_nmos w=0.6u l=0.45u ; stacked, twice minimum
xnb mid b vss vss sg13_hv_nmos w=0.6u l=0.45u ; stacked, twice minimum
xnc out c vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xpa top a vdd vdd sg13_hv_pmos w=1.8u l=0.4u ; in series with c, twice the inverter pmos
xpb top b vdd vdd sg13_hv_pmos w=1.8u l=0.4u ; in series with c, twice the inverter pmos
xpc out c top vdd sg13_hv_pmos w=1.8u l=0.4u ; stacked, twice the inverter pmos
.ends ulumap_clockgen_aoi21

* falling-edge flip-flop with asynchronous clear
* master transparent while ck is high. a weak inverter keeps each stored node and the pass gate overwrites it.
* the clear pulls the master low and the slave's inverting node high, which agree with a cleared d.
.subckt ulumap_clockgen_dff d ck ckb clr clrb q vdd vss
xtmn d ck master vss sg13_hv_nmos w=0.3u l=0.45u ; minimum pass gate
xtmp d ckb master vdd sg13_hv_pmos w=0.6u l=0.4u ; minimum pass gate
xmi master masterb vdd vss ulumap_clockgen_inv
xkmn master masterb vss vss sg13_hv_nmos w=0.3u l=3u ; weak keeper, long so that the pass gate overwrites it
xkmp master masterb vdd vdd sg13_hv_pmos w=0.3u l=3u ; weak keeper, long so that the pass gate overwrites it
xcm master clr vss vss sg13_hv_nmos w=0.3u l=0.45u ; clear, minimum, overrides the weak keeper

xtsn masterb ckb slave vss sg13_hv_nmos w=0.3u l=0.45u ; minimum pass gate
xtsp masterb ck slave vdd sg13_hv_pmos w=0.6u l=0.4u ; minimum pass gate
xsi slave q vdd vss ulumap_clockgen_inv
xksn slave q vss vss sg13_hv_nmos w=0.3u l=3u ; weak keeper, long so that the pass gate overwrites it
xksp slave q vdd vdd sg13_hv_pmos w=0.3u l=3u ; weak keeper, long so that the pass gate overwrites it
xcs slave clrb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ; clear, overrides the weak keeper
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

* clear
* RDY is low whenever EN is low, so EN needs no gate of its own here.
xcl RDY firea fireb clr VDD VSS ulumap_clockgen_nand3
xcli clr clrb VDD VSS ulumap_clockgen_inv

* run synchroniser on the falling clock edge
* the first flip-flop takes clrb as its data, so its master's clear never fights the pass gate.
xs1 clrb ck ckb clr clrb sync VDD VSS ulumap_clockgen_dff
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

* non-overlap
* each phase turns on only once the other's rc copy has fallen, and phase 2 also waits for RUN.
xon1 ckb running delayed2 on1 VDD VSS ulumap_clockgen_aoi21
xon2 ck RUNB delayed1 on2 VDD VSS ulumap_clockgen_nor3
xo1 on1 PH1 PH1B VDD VSS ulumap_clockgen_split
xo2 on2 PH2 PH2B VDD VSS ulumap_clockgen_split
* rppd and mim rc set most of the gap, which moves less over the corners than a gate chain would.
* with equal resistors the gap before phase 2 was 0.09 ns the shorter, so its resistor is longer.
xr1 PH1 delayed1 VSS rppd w=0.5u l=61u ; 32 kohm, gap of 3.1 ns at 10/90 % at ff_cold
xc1 delayed1 VSS cap_cmim w=10u l=10u ; 150 fF with the rppd
xr2 PH2 delayed2 VSS rppd w=0.5u l=59u ; 31 kohm, gap of 3.1 ns at 10/90 % at ff_cold
xc2 delayed2 VSS cap_cmim w=10u l=10u ; as xc1

* run outputs
xrb running RUNB VDD VSS ulumap_clockgen_driver
xrt RUNB RUN VDD VSS ulumap_clockgen_driver

* core domain copies
xstb PH1 STB VDDD VSS ulumap_clockgen_inv
xrund RUNB RUND VDDD VSS ulumap_clockgen_inv

* core domain enable, held until vddd is valid
xend VDD VSS VDDD IBC EN END ulumap_clockgen_end

xw_ck ck VSS cparasitic c=4f
xw_ckb ckb VSS cparasitic c=4f
xw_clr clr VSS cparasitic c=3f
xw_clrb clrb VSS cparasitic c=3f
xw_running running VSS cparasitic c=2f
xw_ibc IBC VSS cparasitic c=5f ; route from the bias block
xw_rampa rampa VSS cparasitic c=2f
xw_rampb rampb VSS cparasitic c=2f
xw_on1 on1 VSS cparasitic c=2f
xw_on2 on2 VSS cparasitic c=2f
xw_delayed1 delayed1 VSS cparasitic c=2f
xw_delayed2 delayed2 VSS cparasitic c=2f
.ends ulumap_clockgen
