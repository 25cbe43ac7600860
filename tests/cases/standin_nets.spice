* Nets of the regulator for the stand-ins
* The benches probe every net of the regulator by its schematic name, so each stand-in
* instantiates these cells under the regulator's instance names. Each net is tied to VSS
* through 1 GOhm and sits at 0 V, inside the range that the benches hold, and loads
* nothing that a bench measures.
*
* One net, xbias.nr, is forced to s_force_gain x VIN + s_force_offset, plus s_force_ramp
* while VIN ramps, so that a test can put it just inside or just outside -0.1 V to
* VIN + 0.1 V. All three are 0 unless a test sets them.
.param s_force_gain=0 s_force_offset=0 s_force_ramp=0

.subckt standin_top fb pb bx nrdy vbp vbn vbnc vbpc lk bd vss
rfb fb vss 1g
rpb pb vss 1g
rbx bx vss 1g
rnrdy nrdy vss 1g
rvbp vbp vss 1g
rvbn vbn vss 1g
rvbnc vbnc vss 1g
rvbpc vbpc vss 1g
rlk lk vss 1g
rbd bd vss 1g
.ends

.subckt standin_amp vss
rvcs vcs vss 1g
rfa fa vss 1g
rpa pa vss 1g
rda da vss 1g
.ends

.subckt standin_bias vin vss
bforce nr vss v = {s_force_gain} * v(vin) + {s_force_offset} + {s_force_ramp} * (v(vin) > 0.01) * (v(vin) < {vdd} - 0.01)
rnn nn vss 1g
rnp np vss 1g
.ends

.subckt standin_hold vss
rrdy rdy vss 1g
.ends

.subckt standin_boost vss
rbz bz vss 1g
.ends

.subckt standin_dip vss
rvb vb vss 1g
rxr xr vss 1g
rdz dz vss 1g
re e vss 1g
.ends
