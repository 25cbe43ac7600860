* Linear stand-in regulator for bench tests
* Every element is ideal and every value comes from a .param of the test, so the
* figures that a bench prints can be worked out by hand. The amplifier's output ng
* swings below 0 V where VOUT lies below 1 V, so the schematic's VG is a net of its own.
.include "standin_nets.spice"
.subckt ldo vin vout vsense vref vss
vreg vin vreg 0
rq vreg vss {s_rq}
rd1 vsense vfb 1meg
rd2 vfb vss 1meg
g1 vss ng vfb vref {s_gm1}
r1 ng vss {s_r1}
c1 ng vss {s_c1}
vset nset vss {s_vset}
g2 vreg vout nset ng {s_gm2}
ro vout vss {s_ro}
gline vout vss vin vss {s_gline}
rvg vg vss 1g
xtop fb pb bx nrdy vbp vbn vbnc vbpc lk bd vss standin_top
xamp vss standin_amp
xbias vin vss standin_bias
xhold vss standin_hold
xboost vss standin_boost
xdip vss standin_dip
.ends
