* ulumap_core
.include ulumap_follower.sp
.include ulumap_switchcap.sp

.subckt ulumap_core VDD VSS IBN IBP PH1 PH1B PH2 PH2B RUN RUNB HB VF VG FB
xfollower VDD VSS IBN IBP VF FB VG RUNB ulumap_follower
xswitch VDD VSS VG HB VF PH1 PH1B PH2 PH2B RUN ulumap_switchcap
.ends ulumap_core
