* ldo load step from rest bench
.param ihigh=4m
Vin vin 0 {vdd}
Vref vref 0 0.5
Xdut vin vout vout vref 0 ldo

* Hold the load at 0 A for 80 us, then step it to ihigh in 100 ns. The sink folds back
* below 0 V, as in the dc bench.
Vil il 0 pwl(0 0 80u 0 80.1u {ihigh} 120u {ihigh})
Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))
Cl vout 0 50p

.option noopiter gminsteps=0 reltol=1e-4 rshunt=1e14
.nodeset v(vout)=1 v(xdut.vfb)=0.5
.include ldo_nets.inc

.control
tran 10n 120u 0 20n

* Hold every net of the block within -0.1 V to VIN + 0.1 V, from the operating point at 0 s to the end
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
let vout_held = v(vout) * sound

* Dip below the value just before the step, from the start of its edge to the end
meas tran v_before find vout_held at=79.9u
meas tran v_dip min vout_held from=80u to=120u
let droop_mv = (v_before - v_dip) * 1e3
print droop_mv
.endc
.end
