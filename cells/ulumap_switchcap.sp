* ulumap_switchcap
.subckt ulumap_switchcap VDD VSS G HB F PH1 PH1B PH2 PH2B RUN

* c1, bottom plate on vss
xc1a a VSS cap_cmim w=9.43u l=9.43u ; 133 fF unit, three make 400 fF
xc1b a VSS cap_cmim w=9.43u l=9.43u ; matched unit
xc1c a VSS cap_cmim w=9.43u l=9.43u ; matched unit

* c2, bottom plate on b
xc2a c b cap_cmim w=9.43u l=9.43u ; 133 fF unit, c2 is three
xc2b c b cap_cmim w=9.43u l=9.43u ; matched unit
xc2c c b cap_cmim w=9.43u l=9.43u ; matched unit

* c3, bottom plate on d
xc3a e d cap_cmim w=9.43u l=9.43u ; 133 fF unit, c3 is three
xc3b e d cap_cmim w=9.43u l=9.43u ; matched unit
xc3c e d cap_cmim w=9.43u l=9.43u ; matched unit

* c4 holds the state
xc4 F VSS cap_cmim w=9.43u l=9.43u ; one 133 fF unit, c1 over three

* phase 1 gates from g
xna G PH1 a VSS sg13_hv_nmos w=2u l=0.45u ; c1 settles in 2 ns tau
xpa G PH1B a VDD sg13_hv_pmos w=4u l=0.4u ; twice the nmos width for equal conductance
xnc G PH1 c VSS sg13_hv_nmos w=2u l=0.45u ; as the c1 gate, c2 top plate
xpc G PH1B c VDD sg13_hv_pmos w=4u l=0.4u ; twice the nmos width
xnd G PH1 d VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum, d and e carry no charge
xpd G PH1B d VDD sg13_hv_pmos w=0.6u l=0.4u ; twice the nmos width
xne G PH1 e VSS sg13_hv_nmos w=0.3u l=0.45u ; minimum
xpe G PH1B e VDD sg13_hv_pmos w=0.6u l=0.4u ; twice the nmos width

* plate b from the latched bit
xnb HB PH1 b VSS sg13_hv_nmos w=1u l=0.45u ; half the c gate, so the b edge is the slower one
xpb HB PH1B b VDD sg13_hv_pmos w=2u l=0.4u ; twice the nmos width

* phase 2 redistribution
xnab a PH2 b VSS sg13_hv_nmos w=2u l=0.45u ; carries the c1 to c2 charge
xpab a PH2B b VDD sg13_hv_pmos w=4u l=0.4u ; twice the nmos width
xncd c PH2 d VSS sg13_hv_nmos w=0.6u l=0.45u ; near minimum, its channel loads c and d
xpcd c PH2B d VDD sg13_hv_pmos w=1.2u l=0.4u ; twice the nmos width
xnef e PH2 F VSS sg13_hv_nmos w=0.6u l=0.45u ; near minimum, its channel loads e and f
xpef e PH2B F VDD sg13_hv_pmos w=1.2u l=0.4u ; twice the nmos width

* preset of f to vdd while run is low
xpre F RUN VDD VDD sg13_hv_pmos w=0.6u l=0.4u ; small, its drain junction sits on f

.ends ulumap_switchcap
