* ldo output noise bench
.param iload=4m
Vin vin 0 dc {vdd} ac 0
Vref vref 0 0.5
Xdut vin vout vout vref 0 ldo

* The behavioural load and the ideal reference are noiseless, so the noise is the block's own
Vil il 0 {iload}
Bload vout 0 I = v(il) * (1 - exp(-20 * max(v(vout), 0)))
Cl vout 0 50p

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

* Output noise, void without a sound point
noise v(vout) vin dec 10 10 1meg

* Ten points a decade from 10 Hz put 100 Hz at index 10 and 100 kHz at index 40. ngspice's meas does not
* read a noise plot, so the points are taken by index and printed only where they are those frequencies.
setplot noise1
let low = abs(real(frequency[10]) / 100 - 1)
let high = abs(real(frequency[40]) / 100e3 - 1)
if low lt 1e-6
  if high lt 1e-6
    let noise_100_nv = real(onoise_spectrum[10]) * 1e9 * op1.sound
    let noise_100k_nv = real(onoise_spectrum[40]) * 1e9 * op1.sound
    print noise_100_nv noise_100k_nv
  end
end
.endc
.end
