* ldo load release and return bench
.param ihigh=4m
Vin vin 0 {vdd}
Vref vref 0 0.5
Xdut vin vout vout vref 0 ldo

* Release the load from ihigh to 0 at 20 us in 100 ns, hold 0 A for 1 us, and return it
* to ihigh in 100 ns. The sink folds back below 0 V, as in the dc bench.
Vil il 0 pwl(0 {ihigh} 20u {ihigh} 20.1u 0 21.1u 0 21.2u {ihigh} 60u {ihigh})
Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))
Cl vout 0 50p

.option noopiter gminsteps=0 reltol=1e-4 rshunt=1e14
.nodeset v(vout)=1 v(xdut.vfb)=0.5
.include ldo_nets.inc

.control
tran 5n 60u 0 10n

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

* Dip below the value before the release, from the start of the return edge to the end.
* A dip while the load is off does not count.
meas tran v_before find vout_held at=19.9u
meas tran v_dip min vout_held from=21.1u to=60u
let droop_mv = (v_before - v_dip) * 1e3
print droop_mv
.endc
.end
