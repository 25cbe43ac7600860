* ldo dc bench
.param iload=0
Vin vin 0 {vdd}
Vref vref 0 0.5
Xdut vin vout vout vref 0 ldo

* Sink the row's current from VOUT. The sink folds back below 0 V so that the solver
* can't drive VOUT negative while it ramps the sources. At 1 V it draws the set
* current to 2 parts in 1e9.
Vil il 0 {iload}
Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))
Cl vout 0 50p

* Find each operating point by ramping the sources, because plain Newton iteration can
* land in the negative-resistance region that the kit's poly resistor model has at
* thousands of volts. rshunt puts 1e14 Ohm on every node, and reltol resolves
* regulation well below 1 mV.
.option noopiter gminsteps=0 reltol=1e-5 rshunt=1e14
.nodeset v(vout)=1 v(xdut.vfb)=0.5

.control
op
let iq_ua = (-i(vin) - v(il)) * 1e6
let vout_error_mv = (v(vout) - 1.0) * 1e3
let vout_abs_error_mv = abs(vout_error_mv)
let vreg_v = v(xdut.vreg)
let vg_v = v(xdut.vg)
let drop_mv = (v(vin) - v(xdut.vreg)) * 1e3
print iq_ua vout_error_mv vout_abs_error_mv vreg_v vg_v drop_mv
.endc
.end
