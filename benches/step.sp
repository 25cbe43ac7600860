* ldo load step bench
.param ilow=0.4m ihigh=4m
Vin vin 0 {vdd}
Vref vref 0 0.5
Xdut vin vout vout vref 0 ldo

* Step the load from ilow to ihigh at 20 us and back at 60 us, each edge in 100 ns.
* The sink folds back below 0 V, as in the dc bench.
Vil il 0 pwl(0 {ilow} 20u {ilow} 20.1u {ihigh} 60u {ihigh} 60.1u {ilow} 100u {ilow})
Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))
Cl vout 0 50p

.option noopiter gminsteps=0 reltol=1e-4 rshunt=1e14
.nodeset v(vout)=1 v(xdut.vfb)=0.5
.include ldo_nets.inc

.control
tran 10n 100u 0 20n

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

* Dip below the value before the step, and rise above the value before the return
meas tran v_before find vout_held at=19.9u
meas tran v_dip min vout_held from=20u to=60u
meas tran v_high find vout_held at=59.9u
meas tran v_peak max vout_held from=60u to=100u
let droop_mv = (v_before - v_dip) * 1e3
let rise_mv = (v_peak - v_high) * 1e3

* Settle: the last time in the high-load window that VOUT lies over 1% from its value at the end of it
let outside = (abs(vout_held - v_high) gt 0.01 * v_high) * (time gt 20u) * (time lt 59.9u)
let last_outside = vecmax(outside * time)
let settle_us = (last_outside - 20u) * 1e6 * (last_outside gt 0)
print droop_mv settle_us rise_mv
.endc
.end
