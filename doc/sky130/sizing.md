# SKY130 regulator, sizing

`godwit size` sizes the SKY130 regulator of `doc/sky130/transient.md` (the second cut, with CCN and CCP on the cascode sources, the release booster and the 2 uA minimum load) from the budget in `design/sky130/budget.toml`, the device tables and the passive table. It writes W, L and finger count of every transistor, the strip length of every resistor and the unit count of every MIM array into the xschem schematics, and it prints the figures of the sized block at the three corners (tt, ss_hot and ff_cold) and the four locked crossings (ss_cold, ss_hot_low, ff_hot and ff_hot_high). The layout script draws from the netlist that xschem writes, so a resize needs no hand edit of the layout.

## Running it

| command | what it does |
|---|---|
| `make size` | sizes the block, writes the schematics and the report below, then netlists and draws it |
| `python -m godwit.cli size` | prints the report and changes nothing |
| `make passives` | measures the resistor strips and the MIM unit at every corner and crossing into `tables/sky130/passives.json`, once after a kit change |

`make size` prints each step as it goes, and the sizing in it takes about 13 s on two cores. The budget is checked in full before the sizing starts, and each value of the wrong type, sign or range is reported on a line of its own that names the file, the key and the value. The schematics and the report are checked before the run and written together after it, so a failed run leaves both as they were. Run `signoff run signoff/ldo_sky130.toml` afterwards, because the model below does not hold the transient, PSRR and regulation rows.

A size that the kit cannot draw stops the run with an error: a finger narrower than 0.42 um, a length below the device's shortest, a width per finger or length off the 5 nm grid, or a MIM array of less than one unit. The sizing rounds on purpose in only two places, each finger up to 0.05 um and each strip up to 0.05 um, and it says so in the rule of the part.

## Run time

The model reads the device tables many points at a time. Every load of a corner is solved in one pass, each lookup takes arrays of points, and the bisections of the bias cell and the limiter take four steps per lookup from all the midpoints those steps can reach, so each load takes the same steps as it would alone. The curves over VGS that a lookup blends for one corner, temperature, L, VSB and VDS are kept once they have been built, because the bisections come back to the same points many times.

Both runs below ran the full sizing with its report, one after the other in one shell loop over the two work trees, each pinned to cores 2 and 3 of an 8-core machine while other simulations ran on the other cores. The first ran in a work tree of commit 609a008, with the tables of ten VDS points, the blend at constant VGS and the scalar lookup. The second ran in a work tree of commit fe04b46, with the 25 mV VDS grid, the blend at constant VGS - VTH and the batch lookup. The report file must be a copy of this document, because the report is written between its markers.

| version | command | time |
|---|---|---|
| 609a008 | `taskset -c 2,3 python3 -m godwit.cli size --report /tmp/bench-report-size-before.md` | 183.6 s |
| fe04b46 | `taskset -c 2,3 python3 -m godwit.cli size --report /tmp/bench-report-size-after.md` | 12.3 s |

The sizing is 14.9 times faster. The batch lookups alone, timed at 12.6 s in commit 77bb2f0 on the tables of ten VDS points, gave the same sizes as 609a008, with every figure of the report within 2e-13 of its value except the crossover and the phase margins. Those moved by at most 3.3e-5 of their value (0.002 degrees), because the crossover is bisected rather than interpolated between grid points. The sizes of this version differ from those of 609a008 because the tables and the blend changed.

## How each part is sized

| parts | rule |
|---|---|
| MB1, MB3 | units of the bias mirrors: I0 = 0.5 uA at the role's gm/ID and length from the budget |
| M2A/B, MB2, MB7, MS2, ML | copies of MB1 at its finger width, so the ratio holds at every corner |
| MT, MB4, MB5, MI, MU | copies of MB3 in the same way, except that MI (half a unit) and MU (one and a half) keep only its length |
| M4A/B, M3A/B, M5A/B | 1 uA branches at the role's gm/ID and length; MB6 and MB8 are half of M3A and M5A, at the same current density |
| M1A/B | weak inversion at the pair's gm/ID, widened in 10 % steps until the VOUT sigma from mismatch meets the budget at tt |
| RB | the VGS difference of MB1 and MB2 at I0 over I0, solved with MB2's source lifted by RB |
| RN, RP | the folding nodes at 2/(gm/ID) of the sinks plus 0.1 V, and the mirror's VSD at 2/(gm/ID) plus 0.1 V |
| R1A/B, R2A/B | two strings of 2 MOhm in parallel for each of R1 and R2 at tt |
| M00, MP | M00 at most 0.12 V drop at 4 mA over every corner and crossing, MP 4 mA x 1.3 at ss_hot with VG at 0.35 V (F2); of six widenings of M00, the one with the least width of M00 plus three times MP |
| CCN, CCP | two thirds on PB, and as many units as F10 allows: at most 3 pF at tt, with gm1 at every corner and crossing at least 2 pi x 1 kHz x Cc x 200 / beta, while the least phase margin from 10 uA stays at 55 degrees |
| MS1, MS3, MI1, MI2, MH, MX, MY, MZ, MW, CR | carried from the start-up and load-release studies, because the model has no transients |

The model behind the figures solves the operating point from the tables: the bias cell's current from MB1 and MB2 with RB, every mirror copy at its own VDS, VREG behind M00, and the node voltages of the amplifier and MP. The loop gain comes from a nodal solution of every transistor of the signal path (gm, gmb, gds, the drain-to-body conductance, Cgs and Cgd), CCN, CCP, CR into the booster's diode, the divider and the 50 pF load, broken at VSENSE as the loop bench breaks it. VDSAT is the Enz and Vittoz interpolation, 4 UT in weak inversion and VOV/n in strong, with n = 1 + gmb/gm. The offset sum is that of finding F3, with the divider strips' mismatch from the kit's coefficient for res_xhigh_po.

## Choices in the budget

Most budget values are the block's targets and the inversion levels of the hand-sized cuts. Three were chosen by trying the sizing and signing the result off, and you should repeat those runs if you change them. The trials were made on the sizing of commit 8b68492, with the tables of ten VDS points, and the figures in the table below belong to those runs. With the current tables the chosen VOUT sigma gives a pair of 54 um, and the narrowest M00 of the limiter is 1750 um with an MP of 2950 um.

| value | tried | chosen because |
|---|---|---|
| VOUT sigma 4.2 mV (`offset.vout_sigma`) | 4.5, 4.2 and 4.0 mV, giving pairs of 40.2, 58.5 and 78 um | extracted margin from 10 uA of 58.2, 55.1 and 51.8 degrees against 3 sigma of 12.2, 12.4 and 9.5 mV; the middle keeps the model's 55 degrees after extraction (full `signoff run` of each sizing during design, only the chosen one kept) |
| booster pull-up of 1.5 units (`bias.booster_pull_up`) | 2 and 1.5 units | unload overshoot on the schematic 162.7 / 162.9 / 149.0 mV and 162.5 / 150.3 / 154.9 mV at tt / ss_hot / ff_cold (benches/unload.sp run by hand on the sized netlist). ss_hot gains most, and extraction adds most there. CR of 20 and 24 units and MW of 90 um did not help |
| MP weighs three times M00 (`pass.weight`) | 1 and 3 | with weight 1 the sizing took M00 at 1720 um and MP at 2970 um. That block, with 7 units on CCP under an earlier form of the F10 bound, rose 171 mV on the load release at ss_hot on the schematic and 201 mV after extraction, over the 200 mV row. With weight 3 and 8 units the schematic gave 163 mV |

The layout places ML in the amplifier's row, because four fingers of 16 um made the bias row the widest of the block.

## Results after extraction

These figures come from `signoff run signoff/ldo_sky130.toml` (signoff 1.6c, 8 cores, verdict SIGNOFF PASS) on the layout drawn from the sizes of commit 8b68492, with a pair of 58.5 um, M00 of 2580 um and MP of 2590 um. The sizes in the report below have not been signed off yet, so run sign-off again before you rely on them. The hand-sized second cut is the run described in `doc/sky130/transient.md`.

| row | limit | tt | ss_hot | ff_cold | second cut, worst |
|---|---|---|---|---|---|
| iq | at most 10 uA | 8.66 | 7.95 | 9.42 | 9.36 |
| phase_margin, least from 10 uA | at least 45 deg | 58.4 | 61.4 | 55.1 | 63.0 |
| psrr_1k | at most -40 dB | -48.7 | -42.9 | -50.9 | -42.7 |
| load_reg | at most 5 mV | 0.30 | 0.79 | 0.17 | 0.71 |
| line_reg | at most 5 mV | 0.20 | 0.25 | 0.21 | 0.24 |
| mc_3sigma, 40 samples at tt | at most 15 mV | 12.4 | | | 10.8 |
| mc_every_sample | at most 15 mV | 11.4 | | | |
| unload_overshoot | at most 200 mV | 152 | 174 | 138 | 182 |
| unload_recovery | at most 20 us | 8.8 | 11.0 | 6.9 | 9.3 |
| phase_margin_no_load (stretch) | at least 45 deg | 35.5 | 37.7 | 33.0 | 44.1 |
| step_droop (stretch) | at most 200 mV | 287 | 318 | 255 | 286 |
| settling (stretch) | at most 7.9 us | 1.82 | 2.32 | 1.45 | 2.76 |
| area (stretch) | at most 40000 um2 | 36131 | | | 39174 |

That block met every binding row. Against the hand-sized second cut it gave up 8 degrees of margin from 10 uA, 11 degrees at 0 A and 32 mV of step droop, and gained 8 mV on the load release and 3000 um2 of area. The cause is finding F10: the second cut had 3.75 pF on the cascode sources, and F10 allows 2.88 pF with that pair, as it does with the current one. F10 fixes the loop's crossover at 200 kHz or more, and at 0 A MP's pole gm6/CL sits near 200 kHz with the 2.5 uA that the divider and the minimum load draw, so the margin at 0 A can't reach 45 degrees without more minimum load. More minimum load costs Iq, which was 0.58 uA from its row at ff_cold in that run. The PSRR row, which F10 protects, moved by only 0.2 dB, because at ss_hot it is not set by the loop gain at 1 kHz alone.

## Hand checks

One figure of each kind was held at tt against the bench that sign-off runs (`signoff sim signoff/ldo_sky130.toml dc loop --schematic --corner tt`, 40 mismatch samples) or against a hand calculation, on the sizes of commit 8b68492. The model column is that commit's report. The current report reads 8.21 uA, 63.4 deg, 189.7 kHz, 45.9 dB and 4.19 mV for the same figures at tt. The tests in `tests/test_size.py` repeat the hand calculations.

| figure | model | check | how | ratio or difference |
|---|---|---|---|---|
| Iq at 0 A | 8.23 uA | 8.66 uA | dc bench | 0.95 |
| Iq at 0 A | 8.23 uA | 8.2 uA | 15 units of I0 = 0.5 uA, 0.5 uA of divider, 0.2 uA of start-up pull-up | 1.00 |
| phase margin at 10 uA | 62.6 deg | 60.6 deg | loop bench | +2.0 deg |
| crossover at 10 uA | 191 kHz | 196 kHz | loop bench | 0.98 |
| loop gain at 1 kHz, 4 mA | 46.0 dB | 47.8 dB | beta gm1 / (2 pi 1 kHz (CCN + CCP)) with gm1 = 8.88 uS, 2.88 pF | -1.8 dB |
| loop gain at 1 kHz, 4 mA | 46.0 dB | 45.8 dB | the loop bench's crossover at 4 mA (195 kHz) over 1 kHz, for a first-order roll-off | +0.2 dB |
| VOUT sigma from mismatch | 4.14 mV | 3.69 mV | dc bench, 40 samples on the schematic | 1.12 |
| VOUT sigma from mismatch | 4.14 mV | 4.13 mV | mc_3sigma of the extracted sign-off above, over 3 | 1.00 |

In those runs the model's margin read 2 to 5 degrees above the loop bench, the most at ff_cold after extraction (59.8 against 55.1 degrees), which is why the sizing holds the margin at 55 and not at 45 degrees.

## What the report says is short

| item | model | what is short |
|---|---|---|
| phase margin at 0 A (stretch) | 29.7 deg at ss_hot_low, 37.8 deg at ff_cold | F10 holds the crossover at 200 kHz or more, and MP's pole at 0 A lies near it (listed as `godwit:stretch:phase_margin_no_load`) |
| floor of the output branch (F2) | 0.471 V at ss_hot_low, 0.444 V at ss_hot and ff_hot | VFB + VDSAT(M3B) lies above the 0.35 V at which MP is sized, because the thick cascode's VDSAT is 0.16 V to 0.18 V when hot. At ss_hot and 4 mA the loop holds VG at 0.38 V, below that floor, and the bench still regulated in the sign-off of commit 8b68492 (load_reg 0.79 mV). Listed as `godwit:sizing:f2_floor` |
| MP at the slow and cold crossing | 0.22 mA at VG = 0.35 V, VG of 0.164 V needed at 4 mA | the crossing ss_cold (VIN = 1.5 V, -20 C) is not held by this MP, which was expected of that crossing. Listed as `godwit:crossings:*` |
| Iq at the crossing ss_hot_low | 11.7 uA at 0 A | the bias unit rises with the low passives at 85 C, and the block draws about 15 units. Listed as `ldo_sky130:spec:iq_crossings` |
| Iq at tt (F12) | 8.21 uA, 8.66 uA after extraction in the sign-off of commit 8b68492 | the budget of about 6 uA does not hold the minimum load and the booster (2.6 uA) of the second cut. Listed as `godwit:sizing:f12_iq` |
| saturation at no load | M5B -0.26 V at ff_hot_high, M4A -0.03 V at ff_hot and M5A -0.05 V at ff_hot_high | at 0 A VG rises towards VREG and M5B leaves saturation, as the output of any such branch does at the top of its swing. The mirror side sits within 50 mV of the interpolated VDSAT at ff_hot. With ngspice's own VDSAT, `make headroom` on the sizes of the report below reads every device in saturation at the three corners (least 24 mV, M3B at ss_hot and 4 mA). At the crossings it reads M3B out of saturation at 4 mA (-89 mV at ss_cold, -1 mV at ss_hot_low) and M5B at no load (-20 mV to -89 mV at ss_hot_low, ff_hot and ff_hot_high). Listed as `godwit:soa:headroom_crossings` |

The model has no transients, no PSRR and no regulation figures. Those rows come from sign-off only, and the booster, the hold switch and the start-up circuit are carried from their studies.

## Report


This report was made by the `make size` run that wrote the committed sizes.

<!-- sizing report: begin -->
Made by `godwit size --write --report doc/sky130/sizing.md` with the tables of open_pdks 3e0e31dcce8519a7dbb82590346db16d91b7244f and ngspice-45.

| part | device | W (um) | L (um) | fingers | rule |
|---|---|---|---|---|---|
| M00 | nfet_03v3_nvt | 8750 | 0.5 | 875 | 5 x the narrowest that keeps 0.12 V at 4 mA at every corner and crossing, for the least width of M00 and 3 x MP |
| MP | pfet_g5v0d10v5 | 7620 | 0.5 | 762 | 4 mA x 1.3 with VG at the floor of the output branch at every corner and crossing, widest at ss_cold (VREG = 1.434 V, floor 0.272 V) |
| MT | pfet_01v8_lvt | 3.2 | 8 | 4 | 4 x MB3, tail |
| M1A | pfet_01v8_lvt | 63 | 4 | 10 | weak inversion (gm/ID at least 17 /V), widened until VOUT sigma is 4.16 mV at tt |
| M1B | pfet_01v8_lvt | 63 | 4 | 10 | weak inversion (gm/ID at least 17 /V), widened until VOUT sigma is 4.16 mV at tt |
| M2A | nfet_01v8 | 18.55 | 16 | 7 | 7 x MB1, sink |
| M2B | nfet_01v8 | 18.55 | 16 | 7 | 7 x MB1, sink |
| M3A | nfet_g5v0d10v5 | 6.55 | 1 | 1 | 1 uA at gm/ID = 17.5 /V, VGS = 0.778 V |
| M3B | nfet_g5v0d10v5 | 6.55 | 1 | 1 | 1 uA at gm/ID = 17.5 /V, VGS = 0.778 V |
| M4A | pfet_01v8_lvt | 20.55 | 16 | 3 | 1 uA at gm/ID = 9 /V, VSG = 0.633 V |
| M4B | pfet_01v8_lvt | 20.55 | 16 | 3 | 1 uA at gm/ID = 9 /V, VSG = 0.633 V |
| M5A | pfet_01v8_lvt | 7.7 | 1 | 2 | 1 uA at gm/ID = 15 /V, VGS = 0.453 V |
| M5B | pfet_01v8_lvt | 7.7 | 1 | 2 | 1 uA at gm/ID = 15 /V, VGS = 0.453 V |
| MB1 | nfet_01v8 | 2.65 | 16 | 1 | I0 = 0.2 uA at gm/ID = 16 /V, diode at VGS = 0.613 V |
| MB2 | nfet_01v8 | 10.6 | 16 | 4 | 4 x MB1, K of the beta multiplier |
| MB3 | pfet_01v8_lvt | 0.8 | 8 | 1 | I0 at gm/ID = 6.5 /V, diode at VSG = 0.754 V |
| MB4 | pfet_01v8_lvt | 0.8 | 8 | 1 | 1 x MB3, VBN branch |
| MB5 | pfet_01v8_lvt | 0.8 | 8 | 1 | 1 x MB3, VBNC branch |
| MB6 | nfet_g5v0d10v5 | 1.31 | 1 | 1 | 0.2 x M3A, the same current density at 1 I0 |
| MB7 | nfet_01v8 | 2.65 | 16 | 1 | 1 x MB1, VBPC branch |
| MB8 | pfet_01v8_lvt | 1.54 | 1 | 1 | 0.2 x M5A, the same current density at 1 I0 |
| MS1 | nfet_01v8 | 1 | 1 | 1 | carried from the load-release and start-up studies |
| MS2 | nfet_01v8 | 5.3 | 16 | 2 | 2 x MB1, ready pull-down, above MS3's pull-up at every corner |
| MS3 | pfet_g5v0d10v5 | 0.42 | 20 | 1 | carried from the load-release and start-up studies |
| MI1 | pfet_01v8 | 0.42 | 1 | 1 | carried from the load-release and start-up studies |
| MI2 | nfet_01v8 | 0.42 | 1 | 1 | carried from the load-release and start-up studies |
| MH | pfet_g5v0d10v5 | 1 | 0.5 | 1 | carried from the load-release and start-up studies |
| MI | pfet_01v8_lvt | 0.8 | 8 | 1 | 1 x MB3, booster bias |
| MX | nfet_01v8 | 2 | 1 | 1 | carried from the load-release and start-up studies |
| MY | nfet_01v8 | 5 | 1 | 2 | carried from the load-release and start-up studies |
| MU | pfet_01v8_lvt | 6.4 | 8 | 8 | 8 x MB3, booster pull-up |
| MZ | pfet_01v8 | 2 | 0.5 | 1 | carried from the load-release and start-up studies |
| MW | pfet_01v8 | 120 | 0.5 | 12 | carried from the load-release and start-up studies |
| MV | nfet_01v8 | 12 | 1 | 6 | 6 x MX, a load on VOUT that the release lifts with BX |

| part | device | L (um) | kOhm at tt | rule |
|---|---|---|---|---|
| R1A | res_xhigh_po_0p35 | 271.2 | 2000 | 2 strings of 2 MOhm at tt |
| R1B | res_xhigh_po_0p35 | 271.2 | 2000 | 2 strings of 2 MOhm at tt |
| R2A | res_xhigh_po_0p35 | 271.2 | 2000 | 2 strings of 2 MOhm at tt |
| R2B | res_xhigh_po_0p35 | 271.2 | 2000 | 2 strings of 2 MOhm at tt |
| RB | res_xhigh_po_0p35 | 41.05 | 303 | 60.5 mV between VGS(MB1) and VGS(MB2) at I0, 302 kOhm |
| RN | res_xhigh_po_0p35 | 125.4 | 925 | folding nodes at 2/(gm/ID) of the sinks plus 0.06 V, 0.185 V |
| RP | res_xhigh_po_0p35 | 184.45 | 1360 | VSD of the mirror at 2/(gm/ID) plus 0.05 V, 0.272 V |

| part | device | units | pF at tt | rule |
|---|---|---|---|---|
| CCN | cap_mim_m3_1 | 3 | 0.72 | 0.70 of 10 units on PB, 2.40 pF at tt, within F10, least margin 66.0 deg from 10 uA (holds 55 deg) and 42.1 deg at 0 A |
| CCP | cap_mim_m3_1 | 7 | 1.68 | 0.70 of 10 units on PB, 2.40 pF at tt, within F10, least margin 66.0 deg from 10 uA (holds 55 deg) and 42.1 deg at 0 A |
| CR | cap_mim_m3_1 | 28 | 6.71 | carried from the load-release study |
| CF | cap_mim_m3_1 | 6 | 1.44 | feed-forward across R1, carried from the start-up and load-release study |

| figure | unit | limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_low | ff_hot | ff_hot_high | worst | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Iq at 0 A | uA | at most 9.5 | 6.35 | 5.92 | 6.81 | 6.33 | 8.5 | 5.99 | 6.29 | ss_hot_low | 1 |
| phase margin, least from 10 uA | deg | at least 45 | 74.5 | 76.3 | 73.0 | 74.3 | 66.0 | 76.2 | 75.5 | ss_hot_low | 21.0 |
| phase margin at 0 A (stretch) | deg | at least 45 | 47.7 | 50.3 | 45.8 | 46.7 | 42.1 | 49.7 | 49.4 | ss_hot_low | -2.91 |
| unity-gain frequency at 10 uA | kHz | | 142.5 | 126.6 | 164.9 | 167.2 | 171.7 | 118.9 | 123.2 | | |
| loop gain at 1 kHz, 4 mA | dB | | 42.7 | 41.1 | 44.3 | 44.1 | 45.4 | 40.8 | 41.1 | | |
| gm1 over the F10 bound |  | at least 1 | 1.22 | 1.1 | 1.38 | 1.33 | 1.54 | 1.09 | 1.11 | ff_hot | 0.0868 |
| DC loop gain at 4 mA | dB | | 89.6 | 87.1 | 89.4 | 76.0 | 85.9 | 86.2 | 90.2 | | |
| 3 sigma of VOUT from mismatch | mV | at most 15 | 12.5 | 12.5 | 12.5 | 12.8 | 12.1 | 12.3 | 12.3 | ss_cold | 2.16 |
| limiter drop at 4 mA | mV | at most 120 | 25.0 | 25.0 | 25.0 | 66.3 | 25.0 | 25.0 | 25.0 | ss_cold | 53.7 |
| MP current with VG at the floor (F2) | mA | at least 5.2 | 64.3 | 16.7 | 159.5 | 5.21 | 14.5 | 35.4 | 146.7 | ss_cold | 0.00719 |
| VG at 4 mA | V | | 0.692 | 0.507 | 0.861 | 0.289 | 0.507 | 0.622 | 1.04 | | |
| floor of the output branch at 4 mA | V | | 0.325 | 0.362 | 0.279 | 0.272 | 0.38 | 0.363 | 0.368 | | |
| booster current into VG at 0 A | nA | at most 10 | 4.87e-06 | 0.000401 | 2.88e-09 | 6.21e-10 | 0.000498 | 0.00108 | 0.0012 | ff_hot_high | 10 |

| device | least VDS - VDSAT (V) | corner | load |
|---|---|---|---|
| MT | 0.104 | ss_cold | 4 mA |
| M1A | 0.326 | ff_hot_high | 0 mA |
| M1B | 0.326 | ff_hot_high | 0 mA |
| M2A | 0.027 | ss_cold | 4 mA |
| M2B | 0.027 | ss_cold | 4 mA |
| M3A | 0.370 | ss_cold | 4 mA |
| M3B | 0.018 | ss_cold | 4 mA |
| M4A | 0.018 | ff_hot | 0 mA |
| M4B | 0.018 | ff_hot | 0 mA |
| M5A | -0.012 | ff_hot_high | 4 mA |
| M5B | -0.110 | ff_hot_high | 0 mA |
| MP | 0.287 | ss_hot_low | 4 mA |
<!-- sizing report: end -->
