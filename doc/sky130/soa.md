# SKY130 regulator, device ratings and headroom

Every thin-oxide device of the regulator (nfet_01v8, pfet_01v8 and their lvt forms) must keep each of its six terminal pairs within 1.95 V, and every device of the signal path must stay in saturation. Sign-off checks neither, so the project reads both from ngspice runs of the schematic netlist.

Run `make soa` to hold the thin devices against their rating, and `make headroom` to list the signal-path devices that leave saturation. Both take the netlist `design/sky130/ldo.spice`, run at the three corners and the four crossings of the locked limits, print each device that fails, and end with PASS or FAIL.

## Ratings

`make soa` runs at VIN = 1.9 V in five states, and takes the largest voltage across any terminal pair of each device over the whole run.

| state | run | worst device (tt) | worst pair |
|---|---|---|---|
| settled | operating point at no load | xhold/XMI2 | 1.900 V, drain to source |
| settled at 4 mA | operating point at 4 mA | xhold/XMI2 | 1.854 V |
| bias held off | operating point with VBP tied to VREG and VBN to VSS, the state before start-up | xbias/XMB4 | 1.898 V |
| VIN ramp in 100 ns | VIN from 0 V to 1.9 V in 100 ns at no load, 40 us | xbias/XMB7 | 2.190 V |
| load step and release | 0.4 mA to 4 mA and 4 mA to 0 in 100 ns | xhold/XMI2 | 1.900 V |

The figures are from `pytest tests/test_soa.py -s` on the present sizes. The other corners and crossings give the same devices within 10 mV, except that ss_cold gives less (1.776 V at 4 mA, 1.867 V with the bias held off) and ff_hot and ff_hot_high give 1.882 V at 4 mA. After the fast ramp XMB7 reaches 2.23 V at ff_hot and ff_hot_high, and XMS1, XMS2, XMI1, XMI2 and the gate of xamp/XM5B on VBPC see 2.08 V to 2.14 V at every corner and crossing (`godwit soa`). The fast VIN ramp fails. About 0.2 us after VIN settles, the cascode bias VBPC reaches 2.19 V and the start-up node NRDY 2.12 V, both above VREG, so the thin devices on those nets see more than their rating for about 0.1 us (VBPC lies above 1.95 V from 1.20 us to 1.30 us of the run, with VIN at 1.9 V from 1.1 us). This stands in `signoff/pending` as `godwit:soa:vin_ramp`. The thick devices (g5v0d10v5 and the native nfet_03v3_nvt) are not held to the thin rating, because no node of the regulator comes near their 3.3 V and 5 V ratings.

## Headroom

`make headroom` reads the model's VDS and VDSAT of the twelve signal-path devices (the amplifier and MP) at each corner's own VIN, at no load and at 4 mA. At the three corners of the specification every device stays in saturation, and the least margins are these:

| device | margin | where |
|---|---|---|
| xamp/XM3B, output NMOS cascode | 24 mV | ss_hot, 4 mA, with VG near the floor of the output branch |
| xamp/XM5B, output PMOS cascode | 36 mV | ss_hot, no load |
| xamp/XM2B, folding sink | 111 mV | ss_hot, 4 mA |
| xamp/XM4A, XM4B, PMOS mirror | 146 mV | ff_cold |
| XMP, pass device | 277 mV | ss_hot, 4 mA |

At the crossings five cases leave saturation, and they stand in `signoff/pending` as `godwit:soa:headroom_crossings`:

| device | VDS - VDSAT | where |
|---|---|---|
| xamp/XM3B | -89 mV | ss_cold, 4 mA, where MP needs VG = 0.16 V |
| xamp/XM3B | -1 mV | ss_hot_low, 4 mA |
| xamp/XM5B | -20 mV | ss_hot_low, no load |
| xamp/XM5B | -65 mV | ff_hot, no load |
| xamp/XM5B | -89 mV | ff_hot_high, no load |

These figures are from `make headroom` on the netlist of the sizes that `make size` wrote (`doc/sky130/sizing.md`).
