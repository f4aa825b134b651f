.subckt ulumap_bias VDD VSS EN IBN IBP IBC RDY

* enable buffer
* EN drives this one inverter alone. The inner gates hang on enbuf, so the fast swing of ready_sense
* does not couple back into the pin, which made ngspice lose its timestep at the RDY edge.
xinv_p enb EN VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; logic inverter, minimum
xinv_n enb EN VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; logic inverter, minimum
xbuf_p enbuf enb VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; logic inverter, minimum
xbuf_n enbuf enb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; logic inverter, minimum

* beta multiplier, k = 4, resistor on the pmos side
* The wide pmos sit in their own n-well tied to deg, so the loop sees no body effect.
xp_diode vp vp VDD VDD sg13_hv_pmos w=4u l=4u $ 3 uA, vsg about 1.1 V
xp_wide1 vn vp deg deg sg13_hv_pmos w=4u l=4u ; one of four units, k = 4
xp_wide2 vn vp deg deg sg13_hv_pmos w=4u l=4u ; one of four units
xp_wide3 vn vp deg deg sg13_hv_pmos w=4u l=4u ; one of four units
xp_wide4 vn vp deg deg sg13_hv_pmos w=4u l=4u ; one of four units
xr_loop VDD deg VSS rppd w=1u l=320u $ 83 kohm sets 3 uA a branch
xn_diode vn vn VSS VSS sg13_hv_nmos w=2u l=4u $ long channel for mirror accuracy
xn_mirror vp vn VSS VSS sg13_hv_nmos w=2u l=4u ; matches xn_diode

* ctat branch, vgs of a weakly inverted nmos across rppd
xp_vgs_bias vgs_drive vp VDD VDD sg13_hv_pmos w=0.5u l=4u $ 0.4 uA keeps xn_vgs in weak inversion
xn_vgs vgs_drive vgs VSS VSS sg13_hv_nmos w=40u l=1u ng=4 $ wide for a steep vgs temperature slope
xn_follow psum vgs_drive vgs VSS sg13_hv_nmos w=2u l=1u ; source follower of the ctat loop, 3 uA
xr_ctat vgs VSS VSS rppd w=0.5u l=340u $ 177 kohm, about 3 uA
xc_drive VSS vgs_drive VSS VSS sg13_hv_nmos w=4u l=4u $ dominant pole, 76 degrees or more

* ptat share of the sum
* The ptat to ctat ratio of about 0.6 flattens the sum over temperature.
xn_ptat psum vn VSS VSS sg13_hv_nmos w=1.3u l=4u ; 0.65 of a loop branch, the ptat share of the sum

* sum diode and outputs
xp_sum psum psum VDD VDD sg13_hv_pmos w=4u l=4u $ 5 uA
xp_ibp IBP psum VDD VDD sg13_hv_pmos w=8u l=4u ng=2 $ 10 uA
xp_copy nsum psum VDD VDD sg13_hv_pmos w=4u l=4u ; matches xp_sum, feeds the nmos outputs
xn_sum nsum nsum VSS VSS sg13_hv_nmos w=4u l=4u ng=2 ; diode of the nmos outputs, 5 uA
xn_ibn IBN nsum VSS VSS sg13_hv_nmos w=8u l=4u ng=4 $ 10 uA
xn_ibc IBC nsum VSS VSS sg13_hv_nmos w=0.8u l=4u $ 1 uA

* power-down clamps
xoff_vp vp enbuf VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; clamp, only fights leakage
xoff_psum psum enbuf VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; clamp, only fights leakage
xoff_vn vn enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; clamp, only fights leakage
xoff_drive vgs_drive enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; clamp, only fights leakage
xoff_nsum nsum enb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ; clamp, only fights leakage

* start-up kick
* The kick stops once the loop current passes the weak pull-up (11 to 44 % of its final value).
* Its path is opened by EN, so it never fights the clamps while EN is low.
xp_weak sense VSS VDD VDD sg13_hv_pmos w=0.3u l=40u $ 0.4 to 1.2 uA
xn_sense sense vn VSS VSS sg13_hv_nmos w=2u l=4u ; matches xn_diode, outruns the weak pull-up once the loop is up
xn_kick vp sense kick VSS sg13_hv_nmos w=0.3u l=2u ; minimum width, a small kick is enough
xn_kick_en kick enbuf vn VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum switch

* ready detector
* The output sum is compared with a ptat copy rather than with the loop current, because the
* loop settles about 100 ns before the ctat branch. ready_sense is precharged while EN is low.
xp_ready ready_sense vp VDD VDD sg13_hv_pmos w=1.5u l=4u $ trips near half of the final sum
xn_ready ready_sense nsum VSS VSS sg13_hv_nmos w=2u l=4u ; copy of the output sum
xon_ready ready_sense enbuf VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; precharge while EN is low

* ready nor
xnor_p1 nor_mid1 sense VDD VDD sg13_hv_pmos w=1.5u l=0.4u ; three-high stack, widened
xnor_p2 nor_mid2 ready_sense nor_mid1 VDD sg13_hv_pmos w=1.5u l=0.4u ; three-high stack, widened
xnor_p3 RDY enb nor_mid2 VDD sg13_hv_pmos w=1.5u l=0.4u ; three-high stack, widened
xnor_n1 RDY sense VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xnor_n2 RDY ready_sense VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xnor_n3 RDY enb VSS VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum

* wire loads
xw_enb enb VSS cparasitic c=3f
xw_enbuf enbuf VSS cparasitic c=3f
xw_vp vp VSS cparasitic c=3f
xw_vn vn VSS cparasitic c=3f
xw_deg deg VSS cparasitic c=2f
xw_vgs vgs VSS cparasitic c=2f
xw_vgs_drive vgs_drive VSS cparasitic c=2f
xw_psum psum VSS cparasitic c=3f
xw_nsum nsum VSS cparasitic c=3f
xw_sense sense VSS cparasitic c=2f
xw_kick kick VSS cparasitic c=1f
xw_ready_sense ready_sense VSS cparasitic c=2f
xw_nor_mid1 nor_mid1 VSS cparasitic c=1f
xw_nor_mid2 nor_mid2 VSS cparasitic c=1f

.ends ulumap_bias
