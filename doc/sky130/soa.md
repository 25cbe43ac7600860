# SKY130 regulator, device ratings, junctions and headroom

Every thin-oxide device of the regulator (nfet_01v8, pfet_01v8 and their lvt forms) must keep each of its six terminal pairs within 1.95 V, no junction of the block may be forward-biased by more than 0.3 V, and every device of the signal path must stay in saturation. Sign-off checks none of these, so the project reads them from ngspice runs of the schematic netlist.

Run `make soa` to hold the thin devices against their rating and every junction against forward bias, and `make headroom` to list the signal-path devices that leave saturation. Both take the netlist `design/sky130/ldo.spice`, run at the three corners and the four crossings of the locked limits, print each device that fails, and end with PASS or FAIL.

## Ratings

`make soa` runs at VIN = 1.9 V in seven states, and takes the largest voltage across any terminal pair of each device over the whole run. The two load sequences follow the load-step benches of the specification, but at 1.9 V rather than at each corner's own VIN.

| state | run | worst device (tt) | worst pair |
|---|---|---|---|
| settled | operating point at no load | xhold/XMI2 | 1.900 V, drain to source |
| settled at 4 mA | operating point at 4 mA | xhold/XMI2 | 1.882 V |
| bias held off | operating point with VBP tied to VREG and VBN to VSS, the state before start-up | xbias/XMB4 | 1.899 V |
| VIN ramp in 100 ns | VIN from 0 V to 1.9 V in 100 ns at no load, 40 us | xbias/XMB7 | 2.152 V |
| load step and release | 0.4 mA to 4 mA and 4 mA to 0 in 100 ns | xhold/XMI2 | 1.900 V |
| load step from rest | 0 A held 80 us, then 4 mA in 100 ns | xboost/XMI | 2.293 V, drain to source |
| load release and return | 4 mA to 0 in 100 ns, 1 us at 0 A, back to 4 mA in 100 ns | xboost/XMI | 2.427 V |

The figures are from `pytest tests/test_soa.py -s` and `python -m godwit.cli soa` on the committed sizes. The other corners and crossings give the same devices within 20 mV, except that ss_cold gives less (1.815 V at 4 mA, 1.885 V with the bias held off) and ff_hot and ff_hot_high give 1.894 V at 4 mA. After the fast ramp XMB7 reaches 2.18 V at ff_hot and ff_hot_high, XMS1, XMS2, XMI1 and XMI2 see 2.04 V to 2.10 V and the gate of xamp/XM5B on VBPC 1.96 V to 1.97 V. The fast VIN ramp fails, because VBPC and the start-up node NRDY rise above VREG for about 0.1 us after VIN settles, so the thin devices on those nets see more than their rating. This stands in `signoff/pending` as `godwit:soa:vin_ramp`. Both load sequences fail at every corner and crossing, because BX falls below VSS while VOUT dips (see Junctions). xboost/XMI then sees 2.11 V to 2.48 V from drain to source and xboost/XMY 2.10 V to 2.46 V from gate to drain, the most at ff_hot and ff_hot_high on the release and return. These failures are not among the open items of sign-off yet. The thick devices (g5v0d10v5 and the native nfet_03v3_nvt) are not held to the thin rating, because no node of the regulator comes near their 3.3 V and 5 V ratings.

## Junctions

`make soa` reads the same runs for the junctions of every transistor, thick devices included. A junction is forward-biased by V(anode) - V(cathode), read at every time point of a transient and at the operating point of a settled state, and the check keeps the worst junction of each device in each state.

| device | junction | anode | cathode |
|---|---|---|---|
| NMOS | source-bulk, drain-bulk | body | source, drain |
| NMOS with its body off VSS | source-substrate, drain-substrate | substrate (VSS) | source, drain |
| PMOS | source-bulk, drain-bulk | source, drain | n-well (body) |
| PMOS | well-substrate | substrate (VSS) | n-well (body) |

Every NMOS sits in the substrate, because the block has no deep n-well. Every NMOS body of the regulator is on VSS, so the substrate diodes of its n-type diffusions are its bulk diodes. A junction whose two ends its own wiring ties together (a source on its body) is skipped. A run that lacks a node, a time scale or a number, or a transistor that is neither NMOS nor PMOS, fails the check.

In the settled states, with the bias held off and over the load step and release, no junction is forward-biased at any corner (the worst is 0.000 V, a drain at its own well such as xhold/XMI1 with RDY at VREG). The fast VIN ramp and the two load sequences give these worst junctions:

| corner | VIN ramp in 100 ns, xbias/XMB8 drain-bulk | load step from rest, xboost/XMX drain-bulk | load release and return, xboost/XMX drain-bulk |
|---|---|---|---|
| tt | 0.253 V at 1.430 us | 0.403 V at 80.101 us | 0.527 V at 21.162 us |
| ss_hot | 0.235 V at 1.516 us | 0.449 V at 80.059 us | 0.542 V at 21.161 us |
| ff_cold | 0.261 V at 1.351 us | 0.302 V at 80.103 us | 0.495 V at 21.162 us |
| ss_cold | 0.196 V at 1.496 us | 0.287 V at 80.102 us | 0.461 V at 21.162 us |
| ss_hot_low | 0.235 V at 1.518 us | 0.423 V at 80.060 us | 0.544 V at 21.160 us |
| ff_hot | 0.282 V at 1.382 us | 0.488 V at 80.059 us | 0.580 V at 21.160 us |
| ff_hot_high | 0.282 V at 1.382 us | 0.488 V at 80.059 us | 0.580 V at 21.160 us |

The junction check fails on both load sequences, at every corner and crossing on the release and return and at all but ss_cold on the step from rest. BX is coupled to VOUT through CR, and when VOUT dips during the 100 ns load edge from 0 A, BX follows it to between -0.29 V and -0.58 V. That opens the drain junction of the diode-connected xboost/XMX, whose node XMY and XMV share as their gate. The load step from 0.4 mA keeps BX at or above VSS. On the fast VIN ramp VBPC rises above VREG, as in Ratings, and opens the drain junction of xbias/XMB8 by up to 0.282 V, which is within the limit.

The figures are from `make soa` on the schematic netlist of the committed sizes, which took 35 s on two cores and ended with FAIL. The tests of the check (`pytest tests/test_soa.py -s`) compare its figure with a hand calculation on a cell of two diode-connected devices whose drains are pulled to -0.45 V and to 0.35 V above their well, and run the two load sequences at tt as expected failures.

## Headroom

`make headroom` reads the model's VDS and VDSAT of the twelve signal-path devices (the amplifier and MP) at each corner's own VIN, at no load and at 4 mA. Every device stays in saturation at the three corners of the specification and at the four crossings. The least margin at the corners is 59 mV (xamp/XM4A at ff_cold and 4 mA), and at the crossings 6 mV (xamp/XM5B at ff_hot_high and no load, where VG sits near the top of its swing to hold the wide MP off). The sinks and cascodes were resized so that the output branch reaches the VG that MP needs at ss_cold (design review, case L1).

These figures are from `make headroom` on the netlist of the sizes that `make size` wrote (`doc/sky130/sizing.md`).
