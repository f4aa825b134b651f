* comparator threshold, dc sweep of g with the latch transparent
.param vdd=3.3 vddd=1.2

vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}

* phase 2 held, so the latch follows the inverters
vhi hi 0 {vdd}
vlo lo 0 0
rph2 hi ph2 1k
rph2b lo ph2b 1k
rrunb lo runb 1k

vg gs 0 1.65
rg gs g 1k
xcomparator vdd 0 vddd g ph2 ph2b runb h hd ulumap_comparator

* loads of the next stages
xch h 0 cparasitic c=20f
xchd hd 0 cparasitic c=10f

.dc vg 0.5 {vdd-0.5} 1m

.control
run
let half = v(vdd)[0] / 2
meas dc v1_v when v(h)=half cross=1
let v1_ratio = v1_v / v(vdd)[0]
print v1_ratio
.endc
.end
