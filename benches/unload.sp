* ldo load release bench
.param ihigh=4m
Vin vin 0 {vdd}
Vref vref 0 0.5
Xdut vin vout vout vref 0 ldo

* Release the load from ihigh to 0 at 20 us in 100 ns. The sink folds back below 0 V,
* as in the dc bench.
Vil il 0 pwl(0 {ihigh} 20u {ihigh} 20.1u 0 200u 0)
Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))
Cl vout 0 50p

.option noopiter gminsteps=0 reltol=1e-4 rshunt=1e14
.nodeset v(vout)=1 v(xdut.vfb)=0.5
.include ldo_nets.inc

.control
tran 10n 200u 0 50n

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

* Overshoot above the value before the release
meas tran v_before find vout_held at=19.9u
meas tran v_peak max vout_held from=20u to=200u
meas tran v_final find vout_held at=199.9u
let unload_overshoot_mv = (v_peak - v_before) * 1e3

* Recovery: the last time that VOUT lies over 10 mV from its value at the end of the run
let outside = (abs(vout_held - v_final) gt 10m) * (time gt 20u) * (time lt 199.9u)
let last_outside = vecmax(outside * time)
let unload_recovery_us = (last_outside - 20u) * 1e6 * (last_outside gt 0)
print unload_overshoot_mv unload_recovery_us
.endc
.end
