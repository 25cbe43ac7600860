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

.control
tran 20n 100u 0 50n

* Final value over the last 5 us, and the peak above it
meas tran v_final avg v(vout) from=95u to=100u
meas tran v_peak max v(vout) from=1u to=100u
let overshoot_mv = (v_peak - v_final) * 1e3

* Start-up: from the start of the ramp to the last time VOUT lies over 1% from its final value, 0 where
* it never does. A block still outside the band 5 us before the end, or still moving by more than 0.2%
* over the last 5 us, has not settled and prints no figure.
meas tran v_late find v(vout) at=95u
meas tran v_end find v(vout) at=100u
let outside = (abs(v(vout) - v_final) gt 0.01 * v_final) * (time gt 1u)
let last_outside = vecmax(outside * time)
let drift = abs(v_end - v_late) / v_final
if (last_outside lt 95u) & (drift lt 0.002)
  let startup_us = (last_outside - 1u) * 1e6 * (last_outside gt 1u)
  print startup_us overshoot_mv
end
.endc
.end
