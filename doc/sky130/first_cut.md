# SKY130 regulator, first cut

The second cut replaced CC and RC with two capacitors on the cascode sources and added a release booster and a minimum load. `doc/sky130/transient.md` describes it, and the rest of this page is the first cut as it was signed off.

The first cut of the SKY130 regulator was sized by hand from the budget table of the regulator. A later release resizes it with the tool, so this page keeps only the hand calculation behind each device and the operating point that checked it.

The block runs from the rail VREG behind the native limiter M00. A pfet_01v8_lvt pair in weak inversion folds into nfet_01v8 sinks, thick nfet_g5v0d10v5 cascodes lift the signal into a pfet_01v8_lvt cascode mirror on VREG, and the mirror output VG drives the pass device MP. A beta-multiplier bias cell sets every branch from one current of 0.5 uA, and its start-up circuit also gives the ready signal that releases the hold switch MH on VG.

## Budget

| branch | current at tt, 37 C | hand value |
|---|---|---|
| tail MT | 1.02 uA | 1 uA |
| two output branches (M4A, M4B) | 2.01 uA | 2 uA |
| bias cell, four branches of I0 | 2.05 uA | 2 uA |
| start-up pull-up MS3 | 0.20 uA | under 0.4 uA |
| divider R1 + R2 | 0.46 uA | 0.5 uA |
| Iq from VIN | 5.74 uA | about 6 uA |

The currents come from the operating point of the schematic at tt, VIN = 1.7 V, no load (ngspice 45 on `design/sky130/ldo.spice`, the combined SKY130 models).

## Devices

Sizes are in um. A device of nf fingers has W in total. Where a line quotes the operating point, the figure comes from an ngspice 45 run on the schematic netlist, made by hand during design at the corner named (tt, 37 C, VIN = 1.7 V where none is named).

| device | model | W / L, nf | hand calculation |
|---|---|---|---|
| M00 | nfet_03v3_nvt | 3000 / 0.5, 300 | Native threshold about -0.1 V at ss, 85 C. With W/L = 6000 the overdrive at 4 mA is under 0.1 V, so the drop stays inside the 0.12 V budget. The operating point gives 35 mV at 4 mA (ss, 85 C). |
| MP | pfet_g5v0d10v5 | 2400 / 0.5, 240 | Sized at ss, 85 C, VIN = 1.5 V, VREG = 1.465 V, VOUT = 1.0 V, with VG at the floor of the output stack (below). 2200 um carries 4.83 mA at the floor, so 5.2 mA (4 mA plus 30%) needs 2370 um, rounded up to 240 fingers of 10 um. |
| MT | pfet_01v8_lvt | 4 / 8, 2 | Two units of MB3, so 2 I0 = 1 uA. W/L = 0.5 keeps VDSAT near 0.26 V, below the 0.57 V it has at ss, 85 C. |
| M1A, M1B | pfet_01v8_lvt | 50 / 4, 4 | 0.5 uA each in weak inversion, body on the common source. gm1 = gm/ID x ID = 17.4/V x 0.51 uA = 8.9 uS. Offset: sqrt(2) x 10.9 mV um / sqrt(200 um2) = 1.09 mV. |
| M2A, M2B | nfet_01v8 | 9 / 16, 3 | Three units of MB1, so 1.5 uA each. gm2 = 18 uS, so the sinks add (gm2 / gm1) x sqrt(2) x 3.36 mV um / sqrt(144 um2) = 0.80 mV of offset. VDSAT 0.15 V. |
| M3A, M3B | nfet_g5v0d10v5 | 10 / 1, 2 | 1 uA each in weak inversion (VDSAT 0.06 V), gate on VBNC. |
| M4A, M4B | pfet_01v8_lvt | 8 / 16, 2 | 1 uA each in strong inversion so that gm4 stays low (6.4 uS). Offset share (gm4 / gm1) x sqrt(2) x 10.9 mV um / sqrt(128 um2) = 0.98 mV. The low threshold keeps the diode node DA near VREG - 0.7 V, which leaves M3A in saturation at VREG = 1.46 V. |
| M5A, M5B | pfet_01v8_lvt | 8 / 1, 2 | 1 uA each in moderate inversion (VDSAT 0.09 V), gate on VBPC. |
| MB1 | nfet_01v8 | 3 / 16, 1 | Unit of the sinks, diode at I0 = 0.5 uA. |
| MB2 | nfet_01v8 | 12 / 16, 4 | Four units (K = 4) with RB in its source. |
| RB | res_xhigh_po_0p35 | L = 20 | I0 = n UT ln(K) / RB in weak inversion gives 100 kOhm, and the strong-inversion form about 140 kOhm. 20 um (136 kOhm) gives I0 = 0.51 uA at tt. |
| MB3, MB4, MB5 | pfet_01v8_lvt | 2 / 8, 1 | Mirror units of I0. |
| MB6 | nfet_g5v0d10v5 | 5 / 1, 1 | Half a cascode, so it runs at the current density of M3A and M3B. |
| RN | res_xhigh_po_0p35 | L = 70 | 0.5 uA x 480 kOhm under MB6 sets the folding nodes near 0.27 V, about 0.1 V above the VDSAT of the sinks. |
| MB7 | nfet_01v8 | 3 / 16, 1 | Unit of the sinks, feeds the VBPC branch. |
| MB8 | pfet_01v8_lvt | 4 / 1, 1 | Half a PMOS cascode, at the current density of M5A and M5B. |
| RP | res_xhigh_po_0p35 | L = 100 | 0.5 uA x 680 kOhm = 0.34 V above MB8, which becomes the VSD of M4A and M4B. |
| MS3 | pfet_g5v0d10v5 | 0.42 / 20, 1 | Weak pull-up of NRDY, 0.20 uA at tt and 0.37 uA at ff, -20 C, below the 0.5 uA that MS2 sinks once the bias runs. |
| MS2 | nfet_01v8 | 3 / 16, 1 | Pulls NRDY low when VBN is up. |
| MS1 | nfet_01v8 | 1 / 1, 1 | Pulls VBP down while NRDY is high, which starts the cell. |
| MI1, MI2 | pfet_01v8, nfet_01v8 | 0.42 / 1, 1 | Inverter from NRDY to RDY. |
| MH | pfet_g5v0d10v5 | 1 / 0.5, 1 | Holds VG at VREG while RDY is low. It carries no current once RDY is at VREG. |
| R1A, R1B, R2A, R2B | res_xhigh_po_0p35 | L = 294 each | Two parallel strings of 2.17 MOhm for each of R1 and R2, so R1 = R2 = 1.08 MOhm. Mismatch 4.64% / sqrt(0.35 x 294) = 0.46% for each string and 0.32% for each resistor, which gives 0.5 x sqrt(2) x 0.32% x 1 V = 2.3 mV of VOUT. |
| CC | cap_mim_m3_1 | 10.8 x 10.8, m = 10 | 2.33 pF at 2 fF/um2, inside the 3 pF budget. gm1 must be at least 2 pi x 1 kHz x Cc x 200 / beta = 5.9 uS, and it is 8.9 uS. Ten units, so a tenth is one unit. |
| RC | res_xhigh_po_0p35 | L = 30 | 204 kOhm puts the zero 1 / (2 pi RC CC) at 330 kHz, near the unity-gain frequency. |

The offset shares add to sqrt(1.09^2 + 0.80^2 + 0.98^2) = 1.67 mV at the input, or 3.3 mV at VOUT through beta = 0.5. With the divider this gives 4.0 mV of sigma, 12 mV for three sigma, against the 15 mV limit.

## Floor of the output stack

VG can fall only as far as the output branch stays in saturation, so the floor is V(FB) + VDSAT(M3B). At ss, 85 C, VIN = 1.5 V and 4 mA an operating point of the schematic netlist (ngspice 45, run by hand during design) gives V(FB) = 0.274 V and VDSAT(M3B) = 0.070 V, so the floor is 0.344 V. MP was sized at this floor, as in the table above. At 4 mA the loop holds VG at 0.377 V in that corner.

## Start-up

A start-up transient was run by hand on the schematic netlist (ngspice 45, tt, 37 C, VIN ramped from 0 V to 1.7 V in 10 us, 0 A, 50 pF). NRDY falls at 7.0 us, when VIN is near 1.19 V, and VOUT first reaches 0.99 V at 9.4 us. VOUT then peaks at 1.111 V at 11.3 us, 111 mV over its final value, against the 50 mV of the stretch row. At 5 us VG is at 0.32 V, not at VREG, because MH is a thick-oxide PMOS with a threshold near 1 V and can't hold VG while VREG is below about 1 V. The start-up bench and the study of the three ramps are later work, and this is the first case for them.

## Results on the schematic

These figures come from `signoff sim signoff/ldo_sky130.toml BENCH --schematic` on the xschem netlist, before layout. The extracted figures are in the sign-off report that `.ci/run` prints.

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| iq_ua at 0 A | at most 10 | 5.74 | 5.35 | 6.16 |
| pm_deg, worst of 10 uA to 4 mA | at least 45 | 60.5 | 64.0 | 57.1 |
| pm_deg at 0 A (stretch) | at least 45 | 11.6 | 12.3 | 12.0 |
| psrr_1k_db at 4 mA | at most -40 | -47.2 | -42.9 | -49.4 |
| load_reg_mv | at most 5 | 0.40 | 0.99 | 0.31 |
| line_reg_mv at 4 mA | at most 5 | 0.21 | 0.27 | 0.20 |

Over 40 mismatch samples at tt the VOUT error has a three-sigma spread of 11.2 mV and a worst sample of 11.0 mV, against 15 mV for both rows.

## Results after extraction

These figures come from `signoff run signoff/ldo_sky130.toml`, run by `.ci/run` on a fresh clone with an empty HOME on two cores (signoff 1.6c, verdict SIGNOFF PASS, 130 s in all), on the layout with the metal 3 straps described under wire resistance. They hold for the netlist that Magic extracts from `build/sky130/ldo.gds` with wiring capacitance.

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| iq_ua at 0 A | at most 10 | 5.74 | 5.26 | 6.29 |
| pm_deg, worst of 10 uA to 4 mA | at least 45 | 58.5 | 62.6 | 54.6 |
| pm_deg at 0 A (stretch) | at least 45 | 10.7 | 11.3 | 11.0 |
| psrr_1k_db at 4 mA | at most -40 | -46.6 | -42.6 | -48.8 |
| load_reg_mv | at most 5 | 0.40 | 0.95 | 0.30 |
| line_reg_mv at 4 mA | at most 5 | 0.20 | 0.26 | 0.19 |

Over 40 mismatch samples at tt the three-sigma spread of the VOUT error is 11.3 mV and the worst sample is 7.8 mV, against 15 mV for both rows. The layout measures 163.8 um by 173.4 um (28427 um2, stretch limit 40000 um2).

## Wire resistance

Sign-off extracts the block with wiring capacitance only (`parasitics = "c"`). To see what the wire resistance of the 4 mA paths costs, you can run the whole sign-off on a scratch copy of `signoff/ldo_sky130.toml` with `parasitics = "rc"` on the ldo cell. That was done twice, each time beside a run of the unchanged configuration on the same layout (signoff 1.6c, 8 cores, the sparse solver that ngspice uses by default). A row counts as moved when its worst figure changes by more than a tenth of its margin to the limit.

The first run was made on the first-cut layout. PSRR moved by 0.31 dB, more than a tenth of its 2.58 dB margin, and no other row moved by more than a tenth. To find the cause, the psrr run at ss_hot was repeated by hand on the extracted netlist with the wires of one net at a time set to 1 mOhm. The VREG wires gave 0.21 dB of the move and the VIN wires 0.08 dB. An operating point of the same extracted psrr deck at ss_hot and 4 mA, run by hand in ngspice, put 2.75 mV of drop along VREG, 1.63 mV along VIN and 1.72 mV along VOUT, most of it along the metal 2 straps of the M00 and MP rows.

Every strap of the two power arrays is therefore doubled on metal 3, with via2 along its length, and joins its metal 3 trunk directly. The block keeps its outline. In the same run on the rc netlist of the second sign-off below, the drops fell to 1.75 mV on VREG, 0.92 mV on VIN and 1.36 mV on VOUT, and the second run was made on this layout.

| row | limit | first cut, c | first cut, rc | widened, c | widened, rc | a tenth of the margin |
|---|---|---|---|---|---|---|
| iq_ua, ff_cold | at most 10 | 6.286 | 6.285 | 6.286 | 6.285 | 0.37 |
| pm_deg, ff_cold at 10 uA | at least 45 | 54.62 | 54.60 | 54.64 | 54.62 | 0.96 |
| psrr_1k_db, ss_hot | at most -40 | -42.58 | -42.27 | -42.58 | -42.37 | 0.26 |
| load_reg_mv, ss_hot | at most 5 | 0.954 | 0.976 | 0.954 | 0.969 | 0.40 |
| line_reg_mv, ss_hot | at most 5 | 0.263 | 0.280 | 0.263 | 0.274 | 0.47 |
| mc_3sigma, mV | at most 15 | 11.34 | 11.30 | 11.34 | 11.30 | 0.37 |
| mc_every_sample, mV | at most 15 | 7.82 | 7.85 | 7.82 | 7.85 | 0.72 |
| pm_deg at 0 A (stretch) | at least 45 | 10.66 | 10.66 | 10.65 | 10.65 | |

| run | wiring capacitance | wire resistors | wall time | CPU time |
|---|---|---|---|---|
| first cut, c | 3030 fF | none | 29 s | 3.0 min |
| first cut, rc | 3030 fF | 35046 | 27 min 18 s | 179 min |
| widened, c | 3107 fF | none | 40 s | 3.8 min |
| widened, rc | 3107 fF | 36150 | 31 min 28 s | 198 min |

After widening, PSRR moves by 0.20 dB, within a tenth of its margin, and every other row by far less. CI therefore keeps `parasitics = "c"`, and the rc run stays a record. Repeat it whenever the power arrays or their metal change. An rc sign-off does not fit CI's 60 minutes on two cores. With the sparse solver, `signoff sim` took 103 s for one dc run and 7 minutes for one loop run, even with the loop sweep cut to 20 points a decade up to 100 MHz (two runs at a time, each including its extraction of about 25 s). The fifteen loop runs alone would take about 50 minutes of two cores, and the 40 mismatch samples about 25 minutes more. ngspice's KLU solver ran the same decks about seven times faster, but it can't be trusted on these netlists. The first-cut rc decks were rerun by hand with KLU, and 2 of 67 runs settled at an operating point far from regulation (VOUT 0.22 V high with MP off). Other pivot and shunt settings moved the failures to other runs without removing them. On the c netlist, KLU put VFB at -1.7 kV in 3 of 67 runs at ss_hot and 4 mA, where the kit's poly resistor model turns negative. The sparse solver gave a regulating operating point in every run of the four sign-offs above.
