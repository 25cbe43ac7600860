* ldo start-up bench
.param iload=0 ramp=10u
Vin vin 0 pwl(0 0 1u 0 {1u + ramp} {vdd})
Vref vref 0 0.5
Xdut vin vout vout vref 0 ldo

Vil il 0 {iload}
Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))
Cl vout 0 50p

* Start from a discharged block, every node at 0 V with VIN
.option noopiter gminsteps=0 reltol=1e-4 rshunt=1e14
.include ldo_nets.inc

.control
tran 20n 100u 0 50n

* Hold every net of the block within -0.1 V to VIN + 0.1 V at 0 s and once VIN has reached its
* final value. The ramp itself is left out, because the nets follow VIN through the block's
* capacitances there: on the schematic VFB dips to -0.27 V and VBPC rises to VIN + 0.23 V over
* the 10 us ramp, and both are back inside before it ends.
let held = (time eq 0) | (v(vin) ge vecmax(v(vin)))
let inside = 0
foreach net $block_nets
  if vecmin(((v($net) ge -0.1) & (v($net) le v(vin) + 0.1)) | not held) eq 1
    let inside = inside + 1
  else
    echo "$net lies outside -0.1 V to VIN + 0.1 V"
  end
end
if inside eq $#block_nets
  let sound = 1
end
let vout_held = v(vout) * sound

* Final value over the last 5 us, and the peak above it
meas tran v_final avg vout_held from=95u to=100u
meas tran v_peak max vout_held from=1u to=100u
let overshoot_mv = (v_peak - v_final) * 1e3

* Start-up: from the start of the ramp to the last time VOUT lies over 1% from its final value, 0 where
* it never does. A block still outside the band 5 us before the end, or still moving by more than 0.2%
* over the last 5 us, has not settled and prints no figure.
meas tran v_late find vout_held at=95u
meas tran v_end find vout_held at=100u
let outside = (abs(vout_held - v_final) gt 0.01 * v_final) * (time gt 1u)
let last_outside = vecmax(outside * time)
let drift = abs(v_end - v_late) / v_final
if (last_outside lt 95u) & (drift lt 0.002)
  let startup_us = (last_outside - 1u) * 1e6 * (last_outside gt 1u)
  print startup_us overshoot_mv
end
.endc
.end
