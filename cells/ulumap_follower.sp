.subckt ulumap_follower VDD VSS IBN IBP INP INN OUT RUNB

* bias diodes and 10 ua copies
xm_bias_p IBN IBN VDD VDD sg13_hv_pmos w=7u l=1u ng=1 ; unit pmos mirror cell
xm_bias_n IBP IBP VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1 ; unit nmos mirror cell
xm_sink_top bias_top IBP VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1 ; one unit
xm_sink_casc_p casc_p IBP VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1 ; one unit
xm_sink_stack_p stack_p IBP VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1 ; one unit
xm_source_casc_n casc_n IBN VDD VDD sg13_hv_pmos w=7u l=1u ng=1 ; one unit
xm_source_stack_n stack_n IBN VDD VDD sg13_hv_pmos w=7u l=1u ng=1 ; one unit

* top source reference
xr_ref_top VDD ref_top VSS rppd w=0.5u l=60u ; 4x the top resistor, same drop at 10 ua
xm_ref_top bias_top bias_top ref_top VDD sg13_hv_pmos w=10u l=1u ng=1 ; quarter of a top source

* cascode bias
xr_ref_casc_p VDD ref_casc_p VSS rppd w=0.5u l=60u ; tracks the top degeneration drop
xm_ref_casc_p casc_p casc_p ref_casc_p ref_casc_p sg13_hv_pmos w=2.5u l=1u ng=1 ; narrow, leaves about 0.3 v on the top sources
xm_ref_casc_n casc_n casc_n ref_casc_n VSS sg13_hv_nmos w=1u l=2.2u ng=1 ; narrow, leaves about 0.3 v on the bottom sources
xr_ref_casc_n ref_casc_n VSS VSS rppd w=0.5u l=30u ; tracks the bottom degeneration drop

* class-ab bias stacks
xm_stack_p_upper stack_p_mid stack_p_mid VDD VDD sg13_hv_pmos w=1.6u l=0.5u ng=1 ; 1/10 of xm_out_p, sets the quiescent current
xm_stack_p_lower stack_p stack_p stack_p_mid stack_p_mid sg13_hv_pmos w=4u l=0.5u ng=1 ; matches xm_ab_p
xm_stack_n_upper stack_n stack_n stack_n_mid VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; matches xm_ab_n
xm_stack_n_lower stack_n_mid stack_n_mid VSS VSS sg13_hv_nmos w=0.6u l=0.5u ng=1 ; 1/10 of xm_out_n, sets the quiescent current

* nmos input pair
xm_tail_n tail_n IBP VSS VSS sg13_hv_nmos w=14u l=1u ng=4 ; 40 ua, four units
xm_in_n_pos fold_top_right INP tail_n VSS sg13_hv_nmos w=5.5u l=1.5u ng=1 ; area for offset, low gm/id for slew
xm_in_n_neg fold_top_left sense tail_n VSS sg13_hv_nmos w=5.5u l=1.5u ng=1 ; matches xm_in_n_pos

* pmos input pair
xm_tail_p tail_p IBN VDD VDD sg13_hv_pmos w=28u l=1u ng=4 ; 40 ua, four units
xm_in_p_pos fold_bottom_right INP tail_p tail_p sg13_hv_pmos w=8u l=1u ng=1 ; area for offset, gm near the nmos pair
xm_in_p_neg fold_bottom_left sense tail_p tail_p sg13_hv_pmos w=8u l=1u ng=1 ; matches xm_in_p_pos

* top sources and cascodes
xr_top_left VDD deg_top_left VSS rppd w=2u l=60u ; 7.8 kohm cuts the source's offset share
xr_top_right VDD deg_top_right VSS rppd w=2u l=60u ; matches xr_top_left
xm_top_left fold_top_left bias_top deg_top_left VDD sg13_hv_pmos w=40u l=1u ng=4 ; 40 ua, large area for offset
xm_top_right fold_top_right bias_top deg_top_right VDD sg13_hv_pmos w=40u l=1u ng=4 ; matches xm_top_left
xm_casc_top_left float_top casc_p fold_top_left fold_top_left sg13_hv_pmos w=20u l=0.5u ng=2 ; low vdsat at 40 ua
xm_casc_top_right gate_p casc_p fold_top_right fold_top_right sg13_hv_pmos w=20u l=0.5u ng=2 ; matches the left cascode

* floating current source
xm_float_p float_bottom stack_p float_top float_top sg13_hv_pmos w=8u l=0.5u ng=1 ; carries the whole branch, keeps float_top near gate_p
xm_float_n float_top stack_n float_bottom VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; matches xm_ab_n

* class-ab control
xm_ab_p gate_n stack_p gate_p gate_p sg13_hv_pmos w=4u l=0.5u ng=1 ; about 10 ua at the stack's density
xm_ab_n gate_p stack_n gate_n VSS sg13_hv_nmos w=2u l=0.5u ng=1 ; about 10 ua at the stack's density

* bottom mirror and cascodes
xm_casc_bottom_left float_bottom casc_n fold_bottom_left VSS sg13_hv_nmos w=10u l=0.5u ng=2 ; low vdsat at 40 ua
xm_casc_bottom_right gate_n casc_n fold_bottom_right VSS sg13_hv_nmos w=10u l=0.5u ng=2 ; matches the left cascode
xm_bottom_left fold_bottom_left float_bottom deg_bottom_left VSS sg13_hv_nmos w=40u l=1u ng=4 ; up to 62 ua, large area for offset
xm_bottom_right fold_bottom_right float_bottom deg_bottom_right VSS sg13_hv_nmos w=40u l=1u ng=4 ; matches xm_bottom_left
xr_bottom_left deg_bottom_left VSS VSS rppd w=2u l=30u ; 3.9 kohm, kept low for headroom
xr_bottom_right deg_bottom_right VSS VSS rppd w=2u l=30u ; matches xr_bottom_left

* closed-loop gain trim
* INN reaches the pairs through a 1:20 divider of equal rhigh units, so the loop settles at a gain of 1.05.
* This makes up the slope that the parasitics of the switch network take from the map.
xr_gain_top INN sense VSS rhigh w=0.5u l=1u ; one 3.6 kohm unit over twenty, closed-loop gain 1.05
xr_gain_bottom1 sense divider1 VSS rhigh w=0.5u l=1u ; twenty units in series match the top one
xr_gain_bottom2 divider1 divider2 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom3 divider2 divider3 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom4 divider3 divider4 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom5 divider4 divider5 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom6 divider5 divider6 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom7 divider6 divider7 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom8 divider7 divider8 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom9 divider8 divider9 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom10 divider9 divider10 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom11 divider10 divider11 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom12 divider11 divider12 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom13 divider12 divider13 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom14 divider13 divider14 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom15 divider14 divider15 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom16 divider15 divider16 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom17 divider16 divider17 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom18 divider17 divider18 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom19 divider18 divider19 VSS rhigh w=0.5u l=1u ; matched unit
xr_gain_bottom20 divider19 VSS VSS rhigh w=0.5u l=1u ; matched unit

* output stage
xm_out_p OUT gate_p VDD VDD sg13_hv_pmos w=16u l=0.5u ng=2 ; 95 ua quiescent, vgs leaves cascode headroom
xm_out_n OUT gate_n VSS VSS sg13_hv_nmos w=6u l=0.5u ng=2 ; 95 ua quiescent, vgs leaves cascode headroom

* cascoded miller compensation
xc_miller_top OUT fold_top_right cap_cmim w=12u l=12u ; 216 ff, 62 degrees at ff_cold with the drawn wiring
xc_miller_bottom OUT fold_bottom_right cap_cmim w=12u l=12u ; 216 ff, matches xc_miller_top

* preset clamp
* gate_p is parked at VDD so that the output pmos stays off while OUT is held at VSS.
xm_run_p run RUNB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; logic inverter
xm_run_n run RUNB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic inverter
xm_park_p gate_p run VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 ; overrides the 40 ua cascode current
xm_clamp OUT RUNB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 ; holds the load at VSS

* bias-off detect
* with IBN and IBP dead the output gates would float, so both output devices are switched off here.
* the class-ab stacks are shorted as well, because the control pair would otherwise conduct between the parked gates.
xm_sense_n awake IBP VSS VSS sg13_hv_nmos w=3.5u l=1u ng=1 ; one unit, outruns the pull-up
xm_sense_p awake VSS VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1 ; weak pull-up, about 1 ua with the bias on
xm_awake_p awake_b awake VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; logic inverter
xm_awake_n awake_b awake VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; logic inverter
xm_sleep_p gate_p awake_b VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; only fights leakage
xm_sleep_n gate_n awake VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; only fights leakage
xm_sleep_stack_p stack_p awake_b VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; only fights leakage
xm_sleep_stack_n stack_n awake VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; only fights leakage

.ends ulumap_follower
