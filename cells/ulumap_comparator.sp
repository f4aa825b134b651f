* minimum gate for the core domain copy
.subckt ulumap_comparator_inv in out vdd vss
xn out in vss vss sg13_hv_nmos w=0.3u l=0.45u ; minimum
xp out in vdd vdd sg13_hv_pmos w=0.9u l=0.4u ; 3:1 for equal edges
.ends ulumap_comparator_inv

.subckt ulumap_comparator VDD VSS VDDD G PH2 PH2B RUNB H HD

* threshold inverters
* v1 sits near 0.47 vdd, not vdd/2, because the network gives a = 0.47 and b = 1.49.
* that centres v1 between the levels at which three equal bits in a row become possible.
* the 4 um length keeps the mid-rail current near 13 ua.
xn1 sense G VSS VSS sg13_hv_nmos w=1.1u l=4u ; long channel, width sets v1 with xp1
xp1 sense G VDD VDD sg13_hv_pmos w=3u l=4u ; 2.7:1 to the nmos puts the trip near 0.47 vdd
xn2 data sense VSS VSS sg13_hv_nmos w=0.3u l=0.5u ; small, the load on sense sets the decision time
xp2 data sense VDD VDD sg13_hv_pmos w=0.9u l=0.5u ; 3:1, minimum length for speed

* latch, transparent in phase 2
xni data PH2 state VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xpi data PH2B state VDD sg13_hv_pmos w=0.6u l=0.4u ; pass gate, twice the nmos width
xnf stateb state VSS VSS sg13_hv_nmos w=0.3u l=1u ; long, limits current while state is mid-rail
xpf stateb state VDD VDD sg13_hv_pmos w=0.9u l=1u ; 3:1, long as xnf

* clocked feedback and reset
xpk1 hold1 RUNB VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; minimum stack
xpk2 hold2 PH2 hold1 VDD sg13_hv_pmos w=0.6u l=0.4u ; minimum keeper
xpk3 state stateb hold2 VDD sg13_hv_pmos w=0.6u l=0.4u ; minimum keeper
xnk3 state stateb hold3 VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum keeper
xnk2 hold3 PH2B VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum keeper
xnr state RUNB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; reset, the pull-up stack is cut by RUNB

* plate b driver
* deliberately weak: 4.6 kohm or more at ff_cold, so the plate b edge cannot push node c past a rail.
* any slower and plate b misses 1 mV settling inside phase 1 at ss_hot.
xnh H stateb VSS VSS sg13_hv_nmos w=0.3u l=0.6u ; weak, output above 4.6 kohm
xph H stateb VDD VDD sg13_hv_pmos w=0.9u l=0.6u ; 3:1 to the nmos, output above 4.6 kohm

* core domain copy
xd1 state bitd VDDD VSS ulumap_comparator_inv ; minimum gate on vddd
xd2 bitd HD VDDD VSS ulumap_comparator_inv ; minimum gate on vddd, drives 10 fF

xw_sense sense VSS cparasitic c=2f
xw_data data VSS cparasitic c=2f
xw_state state VSS cparasitic c=3f
xw_stateb stateb VSS cparasitic c=2f
xw_bitd bitd VSS cparasitic c=1f
.ends ulumap_comparator
