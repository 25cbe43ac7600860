* ldo line regulation bench
.param iload=4m vline={vdd}
Vin vin 0 {vline}
Vref vref 0 0.5
Vil il 0 {iload}
Xdut vin vout vout vref 0 ldo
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
* Solve at the corner's VIN, then at both ends of the range
op
alterparam vline=1.5
reset
op
alterparam vline=1.9
reset
op

* Hold every net of the block within -0.1 V to VIN + 0.1 V at each point
foreach point op1 op2 op3
  setplot $point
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
  let vout_v = v(vout) * sound
end

* Inner nets at 1.5 V
setplot op2
let vreg_1v5_v = v(xdut.vreg) * sound
let vg_1v5_v = v(xdut.vg) * sound

* Take the widest spread of VOUT over the three points
let spread = vector(3)
let spread[0] = op1.vout_v
let spread[1] = op2.vout_v
let spread[2] = op3.vout_v
let line_reg_mv = (vecmax(spread) - vecmin(spread)) * 1e3 * op1.sound * op2.sound * op3.sound
echo "vout_corner_v = $&op1.vout_v"
echo "vout_1v5_v = $&op2.vout_v"
echo "vreg_1v5_v = $&op2.vreg_1v5_v"
echo "vg_1v5_v = $&op2.vg_1v5_v"
echo "vout_1v9_v = $&op3.vout_v"
print line_reg_mv
.endc
.end
