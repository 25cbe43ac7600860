# SKY130 regulator, load steps and load release

`godwit size` has since resized the block from its budget, and mended it for the crossings with a stronger booster, the release load MV and the feed-forward capacitor CF (`doc/sky130/sizing.md`, Choices in the budget). The figures up to the section Load sequences from rest and after a release are those of the hand-sized second cut, and the figures of that section are those of the committed sizes.

The second cut of the SKY130 regulator keeps the amplifier, the bias cell, the limiter and the pass device of the first cut, and changes how the loop is compensated and how fast MP's gate can move. It replaces the Miller capacitor and its series resistor with two capacitors on the low-impedance nodes of the amplifier's output branch, adds a release booster that pulls the gate of MP up when the load falls away, and adds a minimum load that keeps the loop stable at no load.

| part | connection | size | role |
|---|---|---|---|
| CCN | VOUT to FB, the source of the NMOS cascode M3B | MIM, 5 x 10.8 um x 10.8 um (1.25 pF) | compensation, and a fast pull-down of VG when VOUT dips |
| CCP | VOUT to PB, the source of the PMOS cascode M5B | MIM, 10 x 10.8 um x 10.8 um (2.5 pF) | compensation, and a fast pull-up of VG when VOUT rises |
| CR | VOUT to BX, the booster input | MIM, 16 x 10.8 um x 10.8 um (4 pF) | couples a fast rise of VOUT into the booster |
| MI, MX | 0.25 uA from VBP into the nfet_01v8 diode MX at BX | 1/8, 2/1 | hold BX just above threshold |
| MY, MU | nfet_01v8 copy of MX against a 1 uA pfet_01v8_lvt pull-up at BZ | 2/1, 4/8 | keep BZ at VREG until the coupled current passes about 0.75 uA |
| MZ, MW | pfet_01v8_lvt mirror from BZ onto VG | 1/1, 60/1 in 6 fingers | pull VG up with 60 times the current that MY draws past MU |
| ML | nfet_01v8 copy of the bias diode MB1 from VOUT | 12/16 in 2 fingers | 2 uA minimum load |

Sizes are W / L in um. The booster and the minimum load are the subcircuit `ldo_boost`. They draw about 2.5 uA at no load, which puts Iq at 8.0 uA to 9.4 uA over the corners against the 10 uA row (the aim of 8 uA is missed at tt and ff_cold).

## The dip budget by hand

On a step from 0.4 mA to 4 mA in 100 ns, VOUT falls at 3.6 mA / 50 pF = 72 mV/ns once the edge is over, and during the edge it has already lost 3.6 mA x 100 ns / 2 = 180 pC if MP's current has not moved, which is 3.6 V on 50 pF. MP's current follows only as fast as its gate moves. The table of pfet_g5v0d10v5 gives, for MP (2400 um / 0.5 um) at tt and 0.6 V across it, Cgg = 2.4 pF at 0.4 mA and 2.7 pF at 4 mA, Cgd = 0.5 pF, and gm = 38 mS at 4 mA, so the 3.6 mA needs VG to fall by about 0.1 V to 0.2 V.

In the first cut the gate was slewed by the amplifier's 1 uA output branch into MP's gate and the 2.5 pF Miller capacitor, about 0.2 mV/ns, so VG moved 20 mV in the edge. The Miller capacitor itself moves VG only by charge sharing: a step of VOUT moves VG by Cc / (Cc + CVG) of itself, so VG falls 0.1 V only after VOUT has fallen about 0.2 V. The first cut dipped 480 mV to 660 mV on the schematic.

With a capacitor on a cascode source the charge reaches VG through the cascode rather than by sharing, and the current is Cc dVOUT/dt, 90 uA from CCN at 72 mV/ns. This halves the dip. It is still bounded by charge: VG moves by the charge Cc dVOUT, so VOUT must move by CVG / Cc times the gate's step. The booster breaks that bound on the release by amplifying the coupled current 60 times.

## Options tried

The runs below are of the schematic netlist with the sign-off benches (`benches/unload.sp`, `step.sp`, `loop.sp`, `psrr.sp`, `dc.sp`) at the three locked corners, made by hand outside sign-off with ideal capacitors where the table says so. Figures are tt / ss_hot / ff_cold.

| option | unload overshoot (mV) | unload recovery (us) | step droop (mV) | PM at 0 A (deg) | note |
|---|---|---|---|---|---|
| first cut | 699 / 501 / 721 | 102 / 102 / 86 | 570 / 662 / 481 | 11.6 / 12.3 / 12.0 | Iq 5.7 uA at tt |
| 2 uA minimum load only | 698 / 500 / 715 | 21.6 / 19.7 / 20.5 | | | |
| CCN and CCP of 1.25 pF each, 2 uA minimum load | 445 / 477 / 391 | 17.3 / 19.6 / 13.2 | 223 / 263 / 189 | 33.1 / 30.6 / 36.0 | |
| CCN 1.25 pF, CCP 2.5 pF, 2 uA minimum load | 359 / 398 / 318 | 12.1 / 15.4 / 10.8 | | 49.6 / 46.6 / 52.4 | PSRR -43.3 dB at ss_hot |
| as above with CCP 5 pF | 311 / 346 / 277 | 12.6 / 14.2 / 11.1 | | | |
| booster with MZ and MW in pfet_01v8_lvt at L = 0.35 um, CR 1 pF | 156 / 175 / 138 | 6.7 / 7.8 / 6.1 | 220 / 261 / 187 | | VOUT 48 mV low at tt, because MW leaks 0.2 uA into VG |
| booster with MZ and MW in pfet_01v8, L = 0.15 um | 321 / 346 / 294 | 11.4 / 14.4 / 10.3 | | | no leak, but BZ must fall by a whole threshold |
| booster in pfet_01v8_lvt at L = 1 um, CR 2 pF, MW 40 um | 192 / 200 / 161 | 8.6 / 11.2 / 7.7 | | | |
| booster in pfet_01v8_lvt at L = 1 um, CR 4 pF, MW 60 um (chosen) | 149 / 158 / 128 | 7.8 / 9.6 / 7.1 | 227 / 268 / 192 | 49.4 / 46.9 / 51.9 | VOUT within 0.7 mV, Iq 8.4 uA at tt |

The chosen option with MIM capacitors in place of the ideal ones gave 150 / 154 / 132 mV and 9.2 / 8.1 / 8.4 us on the same runs.

A booster of the opposite sense was tried on the chosen design: a 4 pF MIM from VOUT into a pfet_01v8_lvt diode held at 0.25 uA, mirrored into a 1 uA pull-down and onto an nfet_01v8_lvt pull-down of VG 60 times its diode. It gave a step droop of 240 / 262 / 216 mV, no better, and 0.6 uA more Iq, so it was not kept. At ss_hot VG reaches 0.38 V, the floor of the output branch, 150 ns after the step begins, and the dip bottoms out at 0.737 V during the edge itself.

## Results

Before is the first cut and after is the second, both from `signoff run signoff/ldo_sky130.toml` on the extracted layout with wiring capacitance. The first cut's transient figures are given as the range over the three corners, because its per-corner values were not kept.

| row | limit | before | after, tt | after, ss_hot | after, ff_cold |
|---|---|---|---|---|---|
| iq | at most 10 uA | 5.3 to 6.3 uA | 8.63 | 7.97 | 9.36 |
| phase_margin, worst load | at least 45 deg | 54.6 deg | 65.6 | 67.9 | 63.0 |
| psrr_1k | at most -40 dB | -42.6 to -48.8 dB | -47.1 | -42.7 | -49.3 |
| load_reg | at most 5 mV | 0.30 to 0.95 mV | 0.35 | 0.71 | 0.25 |
| unload_overshoot | at most 200 mV | 500 to 737 mV | 158 | 182 | 142 |
| unload_recovery | at most 20 us | 95 to 112 us | 9.3 | 8.7 | 8.0 |
| step_droop (stretch) | at most 200 mV | 490 to 659 mV | 258 | 286 | 230 |
| settling (stretch) | at most 7.9 us | 2.4 to 4.2 us | 2.16 | 2.76 | 1.69 |
| phase_margin_no_load (stretch) | at least 45 deg | 10.7 to 11.3 deg | 46.8 | 49.5 | 44.1 |
| area (stretch) | at most 40000 um2 | 28427 um2 | 39174 | | |

The mismatch rows moved from 11.3 mV to 10.8 mV (three sigma), and line regulation stays at 0.2 mV.

## What is still open

CCN and CCP add up to 3.75 pF, over the 3 pF budget that the design review set for Cc, and the pair's 8.9 uS is under the 9.4 uS that the budget's rule asks for 3.75 pF. The PSRR row that the budget protects is met after extraction with 2.7 dB to spare, as the first cut's was with 2.6 dB.

The aim of at most 100 mV for both the dip and the rise, within 8 uA of Iq, is not reached. The best figures after extraction are a dip of 230 mV and a rise of 142 mV, both at ff_cold, with Iq of 8.0 uA to 9.4 uA.

The step droop misses its stretch row by 30 mV to 86 mV. A faster gate does not help, because VG already reaches its floor within the edge. A lower floor of the output branch or a wider MP is needed, and both belong to the sizing of the next release. The phase margin at no load misses 45 degrees by 0.9 degrees at ff_cold after extraction, and Iq misses its aim of 8 uA at tt and ff_cold. More minimum load would lift the margin but costs Iq, which is 0.6 uA from its row at ff_cold.

## Load sequences from rest and after a release

The specification also holds two load sequences at the three corners, each at most 400 mV. `benches/rest_step.sp` holds the load at 0 A for 80 us and then steps it to 4 mA in 100 ns (`rest_step_droop`). `benches/restep.sp` releases 4 mA in 100 ns, holds 0 A for 1 us and returns to 4 mA in 100 ns (`restep_droop`). Both take VOUT just before the sequence minus its lowest value after the last edge begins.

From rest, VG must travel from the 0 A point to the 4 mA point, 0.43 V at tt and 0.49 V at ss_hot, against about 0.2 V from 0.4 mA. After a release the booster has left VG within 10 mV of VREG, so the travel grows to about 1 V. The amplifier slews VG with its 1.4 uA output branch, and CCN couples only about 0.5 pC from a dip, so the sized block lost VOUT completely on both sequences, and BX followed VOUT to about -0.5 V, which opened the drain junction of MX.

### The dip booster

The cell `ldo_dip` adds a path of the opposite sense to the release booster, with its own coupling capacitor.

| part | connection | size | role |
|---|---|---|---|
| CD | VOUT to BD | MIM, 30 units of 10.8 um x 10.8 um (7.0 pF at tt) | couples a dip of VOUT into BD |
| MIB, MQR, MXR | one unit from VBP into two nfet_01v8 diodes (VB, XR) | 0.8/8, 20/0.5, 2/1 | replica that sets VB |
| MVB | nfet_01v8 gate from VB to VSS | 40/10 in 4 fingers (about 3.4 pF) | holds VB while BD falls, so MQ's gate does not follow its source |
| MQ, MXD | common-gate nfet_01v8 from DZ into the diode MXD at BD | 20/0.5, 2/1 | one unit at rest, and an exponential rise when BD falls |
| MZP, MYP | pfet_01v8 mirror from DZ onto E | 10/0.5, 10/0.5 | copies the MQ branch onto E |
| MUN | two units of the sink diode MB1 on E | 5.3/16 | holds E near VSS until the copy passes two units |
| MZN, MWN | nfet_01v8 mirror from E onto VG | 1.4/0.35, 8.4/0.35 | pulls VG down with six times the excess |
| MLK, MLD, MLN | pfet_01v8 on BZ (in `ldo_boost`) into an nfet_01v8 mirror onto E through LK | 1/0.5, 1/0.5, 12/0.5 | hold E down while the release booster acts |
| MQC | nfet_01v8 from VREG to BX, gate on XR | 4/0.5 | holds BX above about -0.1 V |

Sizes are W / L in um. At rest MQ, MIB and MYP each carry one unit (0.2 uA at tt, 0.29 uA at ss_hot_low), and MWN, MLN and MQC are off, so the cell adds 0.6 uA to 0.9 uA of Iq and nothing into VG. When VOUT dips, BD follows it through CD, the MQ branch rises by a decade for each 80 mV or so, and once its copy on E passes MUN, MWN pulls VG down. The lockout keeps the booster from answering the sag that the release booster itself causes in the middle of a 100 ns release, which otherwise raised the load-release overshoot by up to 24 mV.

### Options tried

Each option was run on a copy of the schematic netlist with the cell edited by hand, in one ngspice deck that applies the four sequences in turn (0 A for 80 us then 4 mA, the release and return after 1 us, 0.4 mA to 4 mA, and the release to 0 A), with the load, capacitor and edges of the sign-off benches. The deck and the copies are not kept. Figures are the dip from rest, the dip after the return, the dip of the 0.4 mA step and the release overshoot, in mV at tt / ss_hot / ff_cold. A dip near 1000 mV means VOUT fell to VSS.

| option | from rest | after a release | from 0.4 mA | release | note |
|---|---|---|---|---|---|
| committed block before | 955 / 980 / 882 | 999 / 999 / 999 | 361 / 403 / 318 | 167 / 176 / 152 | BX at -0.50 V to -0.54 V |
| dip path from BX itself, MQ as the BX bias, MWN 12 um | 434 / 505 / 370 | 704 / 650 / 709 | 245 / 282 / 206 | 170 / 180 / 154 | BX above -0.01 V |
| as above, MWN 24 um or 120 um | 1001 / 1000 / 1002 | 1000 / 999 / 1002 | | | rings for microseconds, because the fast loop through MP is unstable at 4 mA |
| own capacitor CD of 20 units at BD | 430 / 494 / 367 | 508 / 564 / 481 | 243 / 281 / 205 | 176 / 176 / 157 | the release booster no longer fires after a dip |
| as above, MYP at three units | 393 / 452 / 335 | 437 / 490 / 405 | 219 / 254 / 183 | 201 / 192 / 182 | the release overshoot fails |
| pull-down stopped at a replica of MP's 4 mA gate | 508 / 640 / 620 | 842 / 429 / 559 | 343 / 380 / 316 | 212 / 228 / 180 | the replica's narrow device sits 120 mV to 150 mV off MP |
| MW's pull-up through a pfet_01v8 diode, so that VG stops near the 0 A point | 417 / 475 / 357 | 10 / 104 / 0 | 228 / 264 / 192 | 449 / 429 / 455 | MP's tail current lifts VOUT after the release |
| pfet_01v8_lvt pull-down of VG gated by DZ | 418 / 477 / 358 | 354 / 428 / 309 | 230 / 266 / 193 | 193 / 186 / 171 | leaks 0.1 uA from VG at ff and 85 C, so VOUT sits 29 mV to 42 mV high at 0 A |
| about 80 sizings drawn at random around CD of 30 units (capacitor, branch currents, mirror ratios, lengths, device types) | 420 / 479 / 358 at best | 408 / 473 / 363 | | 191 / 184 / 173 | none below 466 mV from rest at ss_hot |
| CD of 30 units with the lockout | 408 / 466 / 348 | 508 / 566 / 466 | 226 / 262 / 190 | 167 / 177 / 153 | VB falls with BD through the Cgs of MQ |
| as above, MU of five units | 407 / 466 / 348 | 506 / 571 / 467 | 226 / 262 / 189 | 158 / 166 / 144 | start-up stalls, see below |
| as above, MU of eight units and a gate capacitor of 10/10 um on VB (MVB) | 291 / 343 / 248 | 336 / 413 / 304 | | 174 / 177 / 156 | |
| as above, MVB of 40/10 um (chosen) | 284 / 336 / 242 | 325 / 403 / 294 | 174 / 201 / 146 | 176 / 177 / 159 | BX stays above VSS |

Start-up limits how sensitive the release booster may be. With MU at five or six units the booster takes the rising VOUT of start-up for a release, holds VG up, and the block settles into a slow relaxation with VOUT near 0.4 V (startup bench on the schematic, tt: VOUT 0.38 V at 100 us). With seven units the schematic starts in 28 us to 46 us at every corner and crossing, but the extracted block does not settle within 100 us at tt and ff_cold. MU stays at eight units.

### Results after extraction

These figures are from `signoff run signoff/ldo_sky130.toml` in `.ci/run` on a clean clone at 72495d9, on the committed sizes with the common-centroid layout of the amplifier (`doc/sky130/layout.md`). Before is the sized block without the dip booster, from the same command at the end of the crossing mends.

| row | limit | before, tt / ss_hot / ff_cold | after, tt / ss_hot / ff_cold |
|---|---|---|---|
| rest_step_droop | at most 400 mV | no figure, VOUT fell to VSS | 316.1 / 377.2 / 268.6 |
| restep_droop | at most 400 mV | no figure, VOUT fell to VSS | 301.2 / 356.8 / 258.2 |
| step_droop (stretch) | at most 200 mV | 366.6 / 412.2 / 319.0 | 197.3 / 226.6 / 167.8 |
| unload_overshoot | at most 200 mV | 181.0 / 197.5 / 165.1 | 185.1 / 199.6 / 169.1 |
| unload_recovery | at most 20 us | 11.3 / 12.3 / 9.0 | 5.2 / 5.6 / 4.0 |
| iq | at most 10 uA | 6.62 / 6.15 / 7.18 | 7.25 / 6.75 / 7.84 |
| startup (stretch) | at most 50 us | 57.2 / 54.0 / 58.1 | 41.3 / 39.1 / 41.5 |
| phase_margin_no_load (stretch) | at least 45 deg | 45.6 / 46.8 / 45.3 | 42.9 / 44.3 / 42.5 |

At the crossings Iq reaches 9.70 uA (ss_hot_low) and the release overshoot 188.6 mV. The release overshoot at ss_hot keeps only 0.4 mV to its row. The mismatch rows give 10.2 mV (three sigma above the mean, 10.6 mV below it) and 9.0 mV for the worst sample with the pair at 59.4 um in 12 fingers, and the area grows to 83873 um2. The same command at c996056, with the pair at 59.5 um in 10 fingers and the sinks and mirror drawn as plain devices, gave every row within 2 mV, 0.1 uA or 0.6 us of these, and 11.8 mV at three sigma.

### Load release after extraction

With the lockout switch MLK first drawn in `ldo_dip`, BZ became a net of the top level, and the layout ran its spine beside that of BX (27 fF between them). When BX rises on a release, that coupling lifts BZ and slows the booster, and the release overshoot at ss_hot rose to 206.0 mV after extraction, 6 mV over its row, although the schematic gives 176.7 mV there. The extracted netlist with that one capacitor taken out gave 191.8 mV (combined deck on the extracted netlist, ss_hot). MLK now sits in `ldo_boost` beside MZ and MW, so BZ stays inside the cell and only LK leaves it, and the overshoot at ss_hot is 199.5 mV after extraction (`signoff run signoff/ldo_sky130.toml` in `.ci/run` at c996056, and 199.6 mV at 72495d9 with the common-centroid layout). Before the cause was found, these attempts were made. The figures marked schematic come from the combined deck on the schematic netlist, the others from the extracted block (`signoff sim signoff/ldo_sky130.toml unload` and `startup`, or the combined deck on the extracted netlist):

| attempt | release overshoot at ss_hot | start-up |
|---|---|---|
| MU of five units | schematic 160 mV | stalls at every corner |
| MU of seven units, with the pair then at 96 um | 201.6 mV | does not settle within 100 us at tt and ff_cold |
| MY of 3.5 units of MX (W 7 um), with the pair then at 96 um | 188.2 mV | stalls at every corner |
| CR of 26 units | schematic 175.0 mV | with MU of seven, 72 us to 88 us on the schematic and no figure at tt |
| MW of 160 um | schematic 190.2 mV | not run |
| pass devices drawn in eight rows | 217.1 mV | not run |

A booster that answers sooner needs start-up to hold it off, for example a timer released by the ready signal. A first try on the schematic held BZ at VREG until a gate capacitor, reset while NRDY is high, charged from one unit of current (its delay was sized by hand and not measured). It started in 17 us to 32 us with MU of five or six units, but VOUT then overshot by 49 mV to 185 mV at start-up, so it was not kept.

Even inside the cell BZ kept a spine, because MY sat in the bias line of the layout and MU, MZ, MW and MLK in the next. The finger study of the pass devices (`doc/sky130/sizing.md`, Finger width of the pass device and the limiter) found the release overshoot rising by 0.26 mV for each fF on BZ, against at most 0.03 mV per fF on BX, PB, FB, VBP, VBNC, VBPC, NRDY, BD or the folding nodes (40 um fingers, tt, extracted). Every device on BZ now shares one line, BZ carries about 36 fF instead of 81 fF to 106 fF, and the overshoot at ss_hot fell to 187.1 mV with fingers of 25 um. The booster answers sooner on start-up too, and start-up at tt and ff_cold took 58.9 us and 59.5 us, over its stretch row of 50 us, where BZ's spine gave 41.5 us at worst (both from `signoff run signoff/ldo_sky130.toml` in `.ci/run` on a clean clone at 4ee6aa7). With MVL and half of the compensation on PB, start-up takes 49.8 us at tt, 40.1 us at ss_hot and 48.3 us at ff_cold (`.ci/run` on a clean clone at f3e9667), within the stretch row by 0.2 us at tt.


## Load pulse train

`benches/pulse_train.sp` applies 15 load pulses from 0 A: each rises to 4 mA in 100 ns, holds 4 mA for 1 us, falls to 0 A in 100 ns and holds 0 A for 1 us. The project holds the train to the limits of the same events on their own. The dip, `pulse_train_droop_mv`, is the level before the train minus the lowest VOUT during it, at most 400 mV like `restep_droop`. The recovery, `pulse_train_recovery_us`, is the time from the start of the last edge until VOUT stays within 10 mV of its level before the train, at most 20 us like `unload_recovery`. The train ends at 0 A and the same VIN, so that level is its final value. The bench also prints the highest VOUT during the train (`v_peak`). The dips form within tens of nanoseconds, so the bench runs at a maximum step of 2 ns.

Each release leaves VG at VREG, and at 0 A only the divider and MV (about 2 uA) discharge the 50 pF. Without a faster path the charge of one release was still on VOUT when the next pulse came, and VOUT was pumped up to VREG over the train, on the schematic at tt, ss_hot, ff_cold and ff_hot and after extraction at ss_hot. The release booster therefore drives a discharge of its own.

| part | connection | size | role |
|---|---|---|---|
| MVL | nfet_01v8 from VOUT to VSS, gate on LK | 12/0.5 in 2 fingers | discharges VOUT while the release booster holds LK high |

LK, the gate of the lockout MLN, rises only while BZ is pulled down, so MVL is off at rest and adds nothing to Iq (the dc bench on the schematic gives the same Iq to 0.1 nA at every corner with an LK-gated device of 2 um and 6 um).

### Results after extraction

The figures after are from `signoff run signoff/ldo_sky130.toml` in `.ci/run` on a clean clone at f3e9667, and for the train at ff_cold, ss_hot_low, ff_hot and ff_hot_high, which CI does not run, from `signoff sim signoff/ldo_sky130.toml pulse_train --corner CORNER` at d5ea951 on the same block. The figures before are from the block without MVL, with two thirds of the compensation on PB, from `signoff sim signoff/ldo_sky130.toml pulse_train --corner CORNER` at 39715b8 for the train and from `.ci/run` on a clean clone at 4ee6aa7 for the other rows. A dash is a run that was not made.

| corner | dip of the train (mV) | recovery of the train (us) | highest VOUT in the train (V) | restep_droop at a 10 ns step (mV) | rest_step_droop (mV) | unload_overshoot (mV) |
|---|---|---|---|---|---|---|
| tt | 303.4 / 302.4 | 5.1 / 5.5 | 1.195 / 1.186 | - / 256.8 | - / 301.8 | - / 174.5 |
| ss_hot | 410.4 / 360.8 | 30.1 / 5.4 | 1.514 / 1.198 | - / 313.0 | - / 359.5 | 187.1 / 190.0 |
| ff_cold | - / 261.6 | - / 4.8 | - / 1.164 | - / 212.6 | - / 256.1 | - / 158.1 |
| ss_cold | 555.5 / 595.9 | 1.3 / 2.4 | 1.145 / 1.147 | 393.8 / 394.5 | 434.9 / 431.0 | - / 176.5 |
| ss_hot_low | - / 381.9 | - / 9.6 | - / 1.217 | 383.6 / 347.3 | 351.2 / 349.7 | - / 178.0 |
| ff_hot | - / 354.9 | - / 6.6 | - / 1.186 | 421.5 / 382.9 | 347.3 / 346.6 | - / 176.4 |
| ff_hot_high | - / 332.9 | - / 6.8 | - / 1.195 | 386.9 / 369.5 | 334.0 / 330.7 | - / 175.9 |

Each cell gives before / after. A recovery of 30.1 us means VOUT was still outside the band when the run ended. With MVL the bench of the step after a release, at its maximum step of 10 ns, gives 394.5 mV at worst over the crossings (ss_cold) instead of 421.5 mV (ff_hot), because VOUT is back near 1.0 V when the load returns, and so meets `restep_droop_crossings`. That step does not resolve the dip, because the two boosters answer each other within tens of nanoseconds after the return. The same deck at 1 ns gives 405.2 mV at ss_cold, over the row, and 271.1 mV to 366.1 mV at the other crossings and 272.5 mV and 328.4 mV at tt and ss_hot (extracted netlist of e1fc231 edited by hand to the compensation of d5ea951, one run each). The row is therefore open in `signoff/pending`, under the project's key because sign-off passes it on the bench's step. The step from rest is still over its row at ss_cold (`rest_step_droop_crossings`, open).

At ss_cold this train dips 595.9 mV, over 400 mV. There MVL leaves VOUT 13 mV to 77 mV below 1.0 V when the load returns, with LK still near 0.5 V, so that MLN holds the dip booster back and every pulse dips further than the step from rest (waveform of the extracted block at e1fc231, with two thirds of the compensation on PB). CI no longer runs this train: it runs the train at its worst timing in its place (Trains at other timings).

The compensation moved from two thirds on PB to half on PB with MVL, because the new device changed the mismatch draws and `psrr_1k_mismatch` at ff_hot came out at -39.81 dB against -40 dB (`.ci/run` on a clean clone at 2e1d894). With half on PB it is -40.81 dB, and -42.32 dB at ss_hot. Iq over mismatch at ss_hot_low is 11.40 uA at mean plus three sigma (11.32 uA before, open), and Iq at 0 A is unchanged at 7.24 uA at tt and 9.68 uA at ss_hot_low.

A maximum step of 1 ns instead of 2 ns moved the train's dip by 0.4 mV and its recovery by 0.33 us on the extracted block at ss_hot, and the dip by at most 5.4 mV and the recovery by at most 0.14 us over the seven corners on the schematic (both at e1fc231).

### Trains at other timings

The bench takes the time at each level as the parameter `hold` (1 us by default, the train above), with both levels held equally, so the period is twice the hold plus 200 ns. The rows `pulse_train_fast_droop` and `pulse_train_fast_recovery` hold the train at 0.4 us at each level (a period of 1.0 us) to the same limits, at tt, ss_hot and ss_cold. CI runs the train at that timing only, in place of the train above, because the hour of CI on two cores does not hold both.

The period was swept once outside CI from 1.0 us to 3.0 us in steps of 0.2 us at every corner, with `signoff sim signoff/ldo_sky130.toml pulse_train -j 8 --corner tt,ss_hot,ff_cold,ss_cold,ss_hot_low,ff_hot,ff_hot_high --at hold=0.4u,0.5u,0.6u,0.7u,0.8u,0.9u,1u,1.1u,1.2u,1.3u,1.4u` at aef659f on the extracted block (77 runs). The worst timing of each corner is the one whose run fails and voids, or else the one with the longest recovery, and of those the deepest dip:

| corner | worst period (us) | hold (us) | dip (mV) | highest VOUT (V) | VOUT 30 us after the last edge (V) | recovery (us) |
|---|---|---|---|---|---|---|
| tt | 1.0 | 0.4 | 424.5 | 1.699 | 1.042 | 30.1 |
| ss_hot | 1.2 | 0.5 | 491.9 | 1.502 | 1.043 | 30.1 |
| ff_cold | 1.0 | 0.4 | 386.6 | 1.750 | 0.948 | 30.1 |
| ss_cold | 1.0 | 0.4 | fails (void: xdut.bx) | | | |
| ss_hot_low | 1.0 | 0.4 | 463.3 | 1.500 | 1.018 | 30.1 |
| ff_hot | 1.0 | 0.4 | 465.4 | 1.501 | 1.037 | 30.1 |
| ff_hot_high | 1.2 | 0.5 | 412.6 | 1.815 | 1.094 | 30.1 |

The 1.0 us period is the worst timing at tt, ff_cold, ss_cold, ss_hot_low and ff_hot. At ss_hot and ff_hot_high the 1.2 us period dips 4.9 mV and 9.8 mV deeper, and both timings end outside the band there, so CI runs 0.4 us at each level. A recovery of 30.1 us means that VOUT was still outside the band 30.1 us after the last edge, where the run ends. A void is a run where a net of the block left -0.1 V to VIN + 0.1 V, so that the bench printed no figure. Each timing of the sweep gave:

Dip of the train in mV, by period in us:

| corner | 1.0 | 1.2 | 1.4 | 1.6 | 1.8 | 2.0 | 2.2 | 2.4 | 2.6 | 2.8 | 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 424 | 408 | 392 | 338 | 322 | 311 | 302 | 302 | 302 | 302 | 302 |
| ss_hot | 487 | 492 | 477 | 458 | 446 | 371 | 361 | 359 | 359 | 359 | 359 |
| ff_cold | 387 | 368 | 325 | 298 | 277 | 267 | 262 | 259 | 260 | 256 | 281 |
| ss_cold | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | 596 | 498 | 487 | 475 | 455 |
| ss_hot_low | 463 | 455 | 350 | 350 | 354 | 350 | 382 | 418 | 435 | 440 | 440 |
| ff_hot | 465 | 443 | 453 | 446 | 443 | 369 | 355 | 348 | 348 | 348 | 350 |
| ff_hot_high | 403 | 413 | 392 | 383 | 342 | 336 | 333 | 357 | 344 | 354 | 363 |

Recovery in us, by period in us:

| corner | 1.0 | 1.2 | 1.4 | 1.6 | 1.8 | 2.0 | 2.2 | 2.4 | 2.6 | 2.8 | 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 30.1 | 29.9 | 30.1 | 5.5 | 5.5 | 5.5 | 5.5 | 5.5 | 5.5 | 5.6 | 5.6 |
| ss_hot | 30.1 | 30.1 | 30.1 | 30.1 | 27.1 | 4.9 | 5.4 | 5.6 | 5.7 | 5.8 | 5.8 |
| ff_cold | 30.1 | 30.1 | 4.7 | 4.7 | 4.7 | 4.8 | 4.8 | 4.8 | 9.0 | 9.5 | 9.4 |
| ss_cold | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | 2.4 | 1.0 | 2.9 | 2.7 | 4.0 |
| ss_hot_low | 30.1 | 26.0 | 8.3 | 9.0 | 9.3 | 9.5 | 9.6 | 9.8 | 10.0 | 9.7 | 9.2 |
| ff_hot | 30.1 | 30.1 | 30.1 | 30.1 | 30.1 | 6.4 | 6.6 | 6.7 | 6.8 | 6.9 | 6.9 |
| ff_hot_high | 30.1 | 30.1 | 30.1 | 25.3 | 6.4 | 6.6 | 6.8 | 6.7 | 7.1 | 13.6 | 7.1 |

Highest VOUT during the train in V, by period in us:

| corner | 1.0 | 1.2 | 1.4 | 1.6 | 1.8 | 2.0 | 2.2 | 2.4 | 2.6 | 2.8 | 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.70 | 1.70 | 1.67 | 1.18 | 1.17 | 1.18 | 1.19 | 1.19 | 1.20 | 1.20 | 1.20 |
| ss_hot | 1.50 | 1.50 | 1.50 | 1.50 | 1.46 | 1.20 | 1.20 | 1.20 | 1.21 | 1.21 | 1.21 |
| ff_cold | 1.75 | 1.66 | 1.15 | 1.15 | 1.15 | 1.15 | 1.16 | 1.17 | 1.18 | 1.17 | 1.17 |
| ss_cold | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | fails (void: xdut.bx) | 1.15 | 1.14 | 1.14 | 1.14 | 1.14 |
| ss_hot_low | 1.50 | 1.50 | 1.20 | 1.22 | 1.23 | 1.22 | 1.22 | 1.21 | 1.21 | 1.21 | 1.22 |
| ff_hot | 1.50 | 1.50 | 1.50 | 1.50 | 1.50 | 1.18 | 1.19 | 1.19 | 1.20 | 1.20 | 1.20 |
| ff_hot_high | 1.86 | 1.81 | 1.73 | 1.45 | 1.18 | 1.19 | 1.20 | 1.20 | 1.20 | 1.20 | 1.20 |

With a short hold the train pumps VOUT up. After each dip at the return of the load, BX, the release booster's input, stays below its rest level for microseconds, because one unit of MI recharges CR (at ss_hot with 0.7 us at each level, BX is at 0.50 V at the first release and 0.31 V at the last, against 0.52 V at rest, in the sign-off deck at hold 0.7u run with ngspice on the extracted block at c771406). The next release then meets a later booster, VOUT rises further, and VG is left at VREG while VOUT is above 1.0 V. The next return starts from VG at VREG and dips deeper. At ss_cold the train fails at every period up to 2.0 us, because it drives BX below -0.1 V, and its dip misses 400 mV at every longer period swept. The train is not mended: the two rows stand in `signoff/pending` with the attempts, which are recorded in the commit message of 2f3f498.
