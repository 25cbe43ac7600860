# SKY130 regulator, device ratings, junctions and headroom

Every thin-oxide device of the regulator (nfet_01v8, pfet_01v8 and their lvt forms) must keep each of its six terminal pairs within 1.95 V, no junction of the block may be forward-biased by more than 0.3 V, and every device of the signal path must stay in saturation. Sign-off checks none of these, so the project reads them from ngspice runs of the schematic netlist.

Run `make soa` to hold the thin devices against their rating and every junction against forward bias, and `make headroom` to list the signal-path devices that leave saturation. Both take the netlist `design/sky130/ldo.spice`, run at the three corners and the four crossings of the locked limits, print each device that fails, and end with PASS or FAIL.

## Ratings

`make soa` runs at VIN = 1.9 V in seven states, and takes the largest voltage across any terminal pair of each device over the whole run. The two load sequences follow the load-step benches of the specification, but at 1.9 V rather than at each corner's own VIN.

| state | run | worst device (tt) | worst pair |
|---|---|---|---|
| settled | operating point at no load | xdip/XMQC | 1.900 V, drain to bulk |
| settled at 4 mA | operating point at 4 mA | xdip/XMQC | 1.882 V |
| bias held off | operating point with VBP tied to VREG and VBN to VSS, the state before start-up | xbias/XMB4 | 1.899 V |
| VIN ramp in 100 ns | VIN from 0 V to 1.9 V in 100 ns at no load, 40 us | xhold/XMI1 | 1.916 V, gate to drain |
| load step and release | 0.4 mA to 4 mA and 4 mA to 0 in 100 ns | xdip/XMQC | 1.900 V |
| load step from rest | 0 A held 80 us, then 4 mA in 100 ns | xdip/XMQC | 1.900 V, drain to bulk |
| load release and return | 4 mA to 0 in 100 ns, 1 us at 0 A, back to 4 mA in 100 ns | xdip/XMQC | 1.900 V |

The figures are from `pytest tests/test_soa.py -s` and `python -m godwit.cli soa` on the committed sizes at 72495d9. Several devices sit at exactly VIN in the settled and load states, and the table names the one that the check prints first. The other corners and crossings give the same devices within 20 mV, except that ss_cold gives less (1.815 V at 4 mA, 1.885 V with the bias held off) and ff_hot and ff_hot_high give 1.894 V at 4 mA. Every thin device stays within 1.95 V in every state at all seven, and the least margin is 31 mV, on xbias/XMS2 (drain to source) at ff_cold after the fast VIN ramp. The thick devices (g5v0d10v5 and the native nfet_03v3_nvt) are not held to the thin rating, because no node of the regulator comes near their 3.3 V and 5 V ratings.

## Junctions

`make soa` reads the same runs for the junctions of every transistor, thick devices included. A junction is forward-biased by V(anode) - V(cathode), read at every time point of a transient and at the operating point of a settled state, and the check keeps the worst junction of each device in each state.

| device | junction | anode | cathode |
|---|---|---|---|
| NMOS | source-bulk, drain-bulk | body | source, drain |
| NMOS with its body off VSS | source-substrate, drain-substrate | substrate (VSS) | source, drain |
| PMOS | source-bulk, drain-bulk | source, drain | n-well (body) |
| PMOS | well-substrate | substrate (VSS) | n-well (body) |

Every NMOS sits in the substrate, because the block has no deep n-well. Every NMOS body of the regulator is on VSS, so the substrate diodes of its n-type diffusions are its bulk diodes. A junction whose two ends its own wiring ties together (a source on its body) is skipped. A run that lacks a node, a time scale or a number, or a transistor that is neither NMOS nor PMOS, fails the check.

In every state and at every corner and crossing no junction is forward-biased by more than 0.3 V. This holds for the states of the table. When VIN is lost, VREG follows it down through M00 while VOUT, VG, RDY, VB and the bias nets keep their charge, and junctions on those nets are then forward-biased by more than 0.3 V until the charge is gone. VOUT discharges into VREG through the drain junction of MP. The worst junction of each transient state over the seven corners is listed below, from `make soa` at d5ea951 (98 s, PASS), where the worst thin pair is 1.919 V (xbias/XMS2, ff_cold, VIN ramp in 100 ns).

| state | worst junction | forward bias | corner, time |
|---|---|---|---|
| VIN ramp in 100 ns | xamp/XM1A drain-bulk (FA above VCS) | 0.277 V | ss_cold, 1.162 us |
| load step and release | xdip/XMUN drain-bulk | 0.001 V | ff_cold, 25.080 us |
| load step from rest | xamp/XM3B source-bulk | 0.014 V | ss_hot, 80.070 us |
| load release and return | xamp/XM4B drain-bulk | 0.066 V | ss_hot, 21.144 us |

Before the dip booster, BX followed VOUT to between -0.29 V and -0.58 V on both load sequences and opened the drain junction of xboost/XMX, and XMI and XMY saw 2.11 V to 2.48 V. The booster now holds VOUT within 0.4 V of its level, and the clamp MQC holds BX above VSS (design review, section Load sequences). The pair's drain junction on the fast VIN ramp sets the width of the pair that the offset budget may ask for: at 96 um it opened by 0.365 V at ss_cold, so the budget stops at a VOUT sigma of 3.9 mV (59.4 um in 12 fingers).

The figures are from `make soa` on the schematic netlist of the committed sizes at 72495d9 (49 s, PASS) and `pytest tests/test_soa.py -s`. The tests of the check compare its figure with a hand calculation on a cell of two diode-connected devices whose drains are pulled to -0.45 V and to 0.35 V above their well, and hold every state at every corner and crossing.

## Fast VIN ramp

When VIN rises in 100 ns, VREG follows it within a few millivolts, but the bias cell starts only a few hundred nanoseconds later. In that time MS3 (0.42/20 um) pulls NRDY up to VREG, so the hold is asserted, and VBPC sits just below VREG on the diode MB8. Both nets are held only weakly. As VBN then rises, the long nfet_01v8 devices on it form their channels, and part of that inversion charge is drawn from their drains. MS2 on NRDY and MB7 on VBPC are such devices, so both nets were lifted above VREG and the thin devices on them saw more than their rating.

The mend is in the bias and hold cells:

| part | cell | device, W/L | what it does |
|---|---|---|---|
| MHC | ldo_hold | pfet_g5v0d10v5, 0.42/0.5 um, gate on RDY | ties VBPC to VREG while the hold is asserted, so the charge that MB7 draws comes from VREG. It opens with MH, and MB7 then pulls VBPC down to its operating point. Its gate sits at VREG afterwards, so it draws no current. |
| MS2 | ldo_bias | nfet_01v8, 2.4/4.8 um in place of 5.3/16 um | a seventh of the gate area, so its channel charge lifts NRDY by 20 mV at most. It is no longer a copy of MB1, and it is wide enough to outpull MS3 at every corner and crossing. |

Each attempt was run with `python -m godwit.cli soa` on the schematic netlist. The figure is the worst terminal pair over every state and corner, and it always came from the 100 ns ramp.

| attempt | change | worst device, pair | worst V | corner |
|---|---|---|---|---|
| before | the sizes of commit 41d1a2f | xbias/XMB7, drain to source (VBPC) | 2.182 | ff_hot, ff_hot_high |
| 1 | MHC added | xbias/XMS2, drain to source (NRDY), with XMS1, XMI1 and XMI2 on the same net | 2.096 | ff_hot, ff_hot_high |
| 2 | MHC, and MS2 at 2/4 um | xbias/XMS2, drain to source | 1.911 | ff_cold |
| 3 | MHC, and MS2 at 2.4/4.8 um | xhold/XMI1, gate to drain (NRDY) | 1.920 | ff_cold |

The second attempt met the rating, but sign-off failed it. On the extracted block at ff_cold, the operating point of every bench landed on a false point with the node between MB2 and RB at 4.2e8 V, so the dc, loop, psrr, load, line and noise runs there gave no figure (`signoff run signoff/ldo_sky130.toml`). With MS2 set back to 5.3/16 um in the same extracted netlist, the point converged, so the solution is sensitive to the size of MS2 and not to MHC. Eight other sizes were then tried by editing MS2 in that netlist and solving ngspice `op` at ff_cold (netlist from `signoff extract signoff/ldo_sky130.toml ldo`). Each converged, but the two weakest (1.33/4 um and 1/2 um) left NRDY at 0.48 V and 0.39 V, because they no longer outpull MS3 there. Of the sizes then solved at all seven corners (1.6/3.2, 2.4/4.8 and 2.65/6 um), 2.4/4.8 um pulls NRDY lowest, so it was taken. The third attempt is the committed design. On it `signoff run signoff/ldo_sky130.toml` passes lock, drc, lvs and pex, and leaves open in spec only the rows that were open before.

The worst pair after the 100 ns ramp at each corner, before (`python -m godwit.cli soa` at commit 41d1a2f) and after (`pytest tests/test_soa.py -s`), is listed below.

| corner | before | after |
|---|---|---|
| tt | xbias/XMB7, 2.152 V | xbias/XMS2, 1.916 V |
| ss_hot | xbias/XMB7, 2.135 V | xbias/XMS2, 1.912 V |
| ff_cold | xbias/XMB7, 2.161 V | xhold/XMI1, 1.920 V (gate to drain) |
| ss_cold | xbias/XMB7, 2.094 V | xbias/XMS2, 1.915 V |
| ss_hot_low | xbias/XMB7, 2.135 V | xbias/XMS2, 1.912 V |
| ff_hot | xbias/XMB7, 2.182 V | xbias/XMS2, 1.911 V |
| ff_hot_high | xbias/XMB7, 2.182 V | xbias/XMS2, 1.911 V |

The hold now opens earlier, because the shorter MS2 sinks more current at the same VBN. After the 100 ns ramp the hold opens at 0.57 us at tt instead of 0.66 us, and MP carries no more before it than it did (`make startup`, `doc/sky130/startup.md`). The dc and startup benches hold their figures, before at commit 41d1a2f and after (`signoff sim signoff/ldo_sky130.toml dc --schematic --samples 0` and the same with `startup`, at tt, ss_hot and ff_cold):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Iq at 0 A, before and after (uA) | 6.6071, 6.6071 | 6.3472, 6.3472 | 6.8963, 6.8964 |
| startup_us, before and after | 41.135, 41.265 | 45.500, 44.865 | 35.593, 35.910 |
| overshoot_mv, before and after | 7.05, 7.28 | 4.68, 4.42 | 8.71, 7.82 |

## Headroom

`make headroom` reads the model's VDS and VDSAT of the twelve signal-path devices (the amplifier and MP) at each corner's own VIN, at no load and at 4 mA. Every device stays in saturation at the three corners of the specification and at the four crossings. The least margin at the corners is 59 mV (xamp/XM4A at ff_cold and 4 mA), and at the crossings 6 mV (xamp/XM5B at ff_hot_high and no load, where VG sits near the top of its swing to hold the wide MP off). The sinks and cascodes were resized so that the output branch reaches the VG that MP needs at ss_cold (design review, case L1).

These figures are from `make headroom` on the netlist of the sizes that `make size` wrote (`doc/sky130/sizing.md`).
