# SKY130 regulator, device ratings and headroom

Every thin-oxide device of the regulator (nfet_01v8, pfet_01v8 and their lvt forms) must keep each of its six terminal pairs within 1.95 V, and every device of the signal path must stay in saturation. Sign-off checks neither, so the project reads both from ngspice runs of the schematic netlist.

Run `make soa` to hold the thin devices against their rating, and `make headroom` to list the signal-path devices that leave saturation. Both take the netlist `design/sky130/ldo.spice`, run at the three corners and the four crossings of the locked limits, print each device that fails, and end with PASS or FAIL.

## Ratings

`make soa` runs at VIN = 1.9 V in five states, and takes the largest voltage across any terminal pair of each device over the whole run.

| state | run | worst device (tt) | worst pair |
|---|---|---|---|
| settled | operating point at no load | xhold/XMI2 | 1.900 V, drain to source |
| settled at 4 mA | operating point at 4 mA | xhold/XMI2 | 1.882 V |
| bias held off | operating point with VBP tied to VREG and VBN to VSS, the state before start-up | xbias/XMB4 | 1.899 V |
| VIN ramp in 100 ns | VIN from 0 V to 1.9 V in 100 ns at no load, 40 us | xbias/XMB7 | 2.152 V |
| load step and release | 0.4 mA to 4 mA and 4 mA to 0 in 100 ns | xhold/XMI2 | 1.900 V |

The figures are from `pytest tests/test_soa.py -s` and `python -m godwit.cli soa` on the committed sizes. The other corners and crossings give the same devices within 20 mV, except that ss_cold gives less (1.815 V at 4 mA, 1.885 V with the bias held off) and ff_hot and ff_hot_high give 1.894 V at 4 mA. After the fast ramp XMB7 reaches 2.18 V at ff_hot and ff_hot_high, XMS1, XMS2, XMI1 and XMI2 see 2.04 V to 2.10 V and the gate of xamp/XM5B on VBPC 1.96 V to 1.97 V. The fast VIN ramp fails, because VBPC and the start-up node NRDY rise above VREG for about 0.1 us after VIN settles, so the thin devices on those nets see more than their rating. This stands in `signoff/pending` as `godwit:soa:vin_ramp`. The thick devices (g5v0d10v5 and the native nfet_03v3_nvt) are not held to the thin rating, because no node of the regulator comes near their 3.3 V and 5 V ratings.

## Headroom

`make headroom` reads the model's VDS and VDSAT of the twelve signal-path devices (the amplifier and MP) at each corner's own VIN, at no load and at 4 mA. Every device stays in saturation at the three corners of the specification and at the four crossings. The least margin at the corners is 59 mV (xamp/XM4A at ff_cold and 4 mA), and at the crossings 6 mV (xamp/XM5B at ff_hot_high and no load, where VG sits near the top of its swing to hold the wide MP off). The sinks and cascodes were resized so that the output branch reaches the VG that MP needs at ss_cold (design review, case L1).

These figures are from `make headroom` on the netlist of the sizes that `make size` wrote (`doc/sky130/sizing.md`).
