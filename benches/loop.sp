* ldo loop gain bench
.param iload=10u
Vin vin 0 {vdd}
Vref vref 0 0.5
Xdut vin vout vsense vref 0 ldo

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
.nodeset v(vout)=1 v(vsense)=1 v(xdut.vfb)=0.5
.include ldo_nets.inc

* Tian probe: series source from VOUT to VSENSE, shunt source into VOUT
Vpr vout vsense dc 0 ac 1
Ipr 0 vout dc 0 ac 0

.control
* Hold every net of the block within -0.1 V to VIN + 0.1 V at the operating point
op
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

* Reset the circuit before each small-signal analysis, so that it solves its operating
* point afresh, exactly as op did. Without it ngspice starts from the last solution,
* and at ff_hot and 4 mA source stepping from there failed and its transient fallback
* left VOUT at 0.60 V with the release booster unsettled.
reset

* Loop gain, void without a sound point
ac dec 40 1 1g
let v1 = v(vout)
let i1 = i(vpr)
reset
alter vpr acmag=0
alter ipr acmag=1
ac dec 40 1 1g
let v2 = v(vout)
let i2 = i(vpr)
let tloop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2)) * op1.sound
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
let pmargin = 180 + tph
meas ac gain_db find tdb at=10
meas ac ugf_hz when tdb=0 fall=1
meas ac pm_deg find pmargin at=ugf_hz
.endc
.end
