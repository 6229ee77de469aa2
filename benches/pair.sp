pair bench: pair_nx2_u4 input offset at 1 mA a side
Xdut ca ba tail cb bb tail 0 pair_nx2_u4
Itail tail 0 2m

* collectors at vdd - 1 V, which keeps VCE near 1 V at every corner
Vcollector collector 0 {vdd - 1.0}
Vsense_a collector ca 0
Vsense_b collector cb 0

* bases at vdd/2 +- vdiff/2
Vcommon common 0 {vdd / 2}
Vdiff diff 0 0
Ebase_a ba common diff 0 0.5
Ebase_b bb common diff 0 -0.5

.control
dc vdiff -20m 20m 0.25m
let vdiff = v(ba) - v(bb)
let ica = i(vsense_a)
let icb = i(vsense_b)
set wr_singlescale
set wr_vecnames
wrdata pair.dat vdiff ica icb
.endc
.end
