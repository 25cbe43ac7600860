* ldo load pulse train bench
.param ihigh=4m hold=1u
.csparam hold={hold}
Vin vin 0 {vdd}
Vref vref 0 0.5
Xdut vin vout vout vref 0 ldo

* From 0 A, 15 pulses from 2 us on: 0 to ihigh in 100 ns, ihigh for the hold, back to 0 in
* 100 ns, 0 A for the hold, so the period is twice the hold plus 200 ns. At the hold of 1 us
* the last edge begins at 33.9 us and the train ends at 35 us.
* The sink folds back below 0 V, as in the dc bench.
Vil il 0 pulse(0 {ihigh} 2u 100n 100n {hold} {2 * hold + 200n} 15)
Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))
Cl vout 0 50p

.option noopiter gminsteps=0 reltol=1e-4 rshunt=1e14
.nodeset v(vout)=1 v(xdut.vfb)=0.5
.include ldo_nets.inc

.control
* Keep only the nets that the bench reads
save vin
foreach net $block_nets
  save $net
end

* Times of the train: the start of the last edge, the end of the train, and the run's end
* 30.1 us after that edge
let period = 2 * hold + 200n
let t_last = 2u + 14 * period + 100n + hold
let t_train = 2u + 15 * period
let t_stop = t_last + 30.1u
let t_final = t_stop - 100n

* The dips form within tens of nanoseconds, so the step is held at 2 ns
tran 2n $&t_stop 0 2n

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

* Dip below the level before the train, and the highest VOUT, from the first edge to the end of the train
meas tran v_before find vout_held at=1.9u
meas tran v_dip min vout_held from=2u to=$&t_train
meas tran v_peak max vout_held from=2u to=$&t_train
meas tran v_end find vout_held at=$&t_final
let pulse_train_droop_mv = (v_before - v_dip) * 1e3

* Recovery: the last time that VOUT lies over 10 mV from its final value, after the start of the last edge.
* The train ends at 0 A at the same VIN, so the final value is the level before the train. VOUT still
* outside at the end of the run gives 30.1 us, the run's last point less the start of the last edge.
let outside = (abs(vout_held - v_before) gt 10m) * (time gt t_last)
let last_outside = vecmax(outside * time)
let pulse_train_recovery_us = (last_outside - t_last) * 1e6 * (last_outside gt 0)
print pulse_train_droop_mv pulse_train_recovery_us
.endc
.end
