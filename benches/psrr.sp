* ldo supply rejection bench
.param iload=4m
Vin vin 0 dc {vdd} ac 1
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

* Reset the circuit, so that the small-signal analysis solves its operating point
* afresh, exactly as op did. Without it ngspice starts from the last solution and
* lands a few ppm away.
reset

* Supply gain, void without a sound point
ac dec 20 10 100meg
let supply_db = db(v(vout)) * op1.sound
meas ac psrr_1k_db find supply_db at=1k
meas ac psrr_100k_db find supply_db at=100k
.endc
.end
