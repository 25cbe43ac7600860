* Linear stand-in regulator for bench tests
* Every element is ideal and every value comes from a .param of the test, so the
* figures that a bench prints can be worked out by hand.
.subckt ldo vin vout vsense vref vss
vreg vin vreg 0
rq vreg vss {s_rq}
rd1 vsense vfb 1meg
rd2 vfb vss 1meg
g1 vss vg vfb vref {s_gm1}
r1 vg vss {s_r1}
c1 vg vss {s_c1}
vset nset vss {s_vset}
g2 vreg vout nset vg {s_gm2}
ro vout vss {s_ro}
gline vout vss vin vss {s_gline}
.ends
