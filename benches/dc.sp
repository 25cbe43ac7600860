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
.include ldo_nets.inc

.control
op

* Hold every net of the block within -0.1 V to VIN + 0.1 V
let inside = 0
foreach net $block_nets
  if vecmin((v($net) ge -0.1) & (v($net) le v(vin) + 0.1)) eq 1
    let inside = inside + 1
  else
    echo "$net lies outside -0.1 V to VIN + 0.1 V"
  end
end
if inside eq $#block_nets
  let sound = 1
end

* Figures, each void without a sound point
let iq_ua = (-i(vin) - v(il)) * 1e6 * sound
let vout_error_mv = (v(vout) - 1.0) * 1e3 * sound
let vout_abs_error_mv = abs(vout_error_mv)
let vreg_v = v(xdut.vreg) * sound
let vg_v = v(xdut.vg) * sound
let drop_mv = (v(vin) - v(xdut.vreg)) * 1e3 * sound
print iq_ua vout_error_mv vout_abs_error_mv vreg_v vg_v drop_mv
.endc
.end
