# SKY130 regulator, sizing

`godwit size` sizes the SKY130 regulator of `doc/sky130/transient.md` (the second cut, with CCN and CCP on the cascode sources and the release booster), mended for the crossings with the release load MV and the feed-forward capacitor CF, from the budget in `design/sky130/budget.toml`, the device tables and the passive table. It writes W, L and finger count of every transistor, the strip length of every resistor and the unit count of every MIM array into the xschem schematics, and it prints the figures of the sized block at the three corners (tt, ss_hot and ff_cold) and the four locked crossings (ss_cold, ss_hot_low, ff_hot and ff_hot_high). The layout script draws from the netlist that xschem writes, so a resize needs no hand edit of the layout.

## Running it

| command | what it does |
|---|---|
| `make size` | sizes the block, writes the schematics and the report below, then netlists and draws it |
| `python -m godwit.cli size` | prints the report and changes nothing |
| `make passives` | measures the resistor strips and the MIM unit at every corner and crossing into `tables/sky130/passives.json`, once after a kit change |

`make size` prints each step as it goes, and the sizing in it takes about 25 s on two cores (`make size-check` pinned to two cores). The budget is checked in full before the sizing starts, and each value of the wrong type, sign or range is reported on a line of its own that names the file, the key and the value. The schematics and the report are checked before the run and written together after it, so a failed run leaves both as they were. Run `signoff run signoff/ldo_sky130.toml` afterwards, because the model below does not hold the transient, PSRR and regulation rows.

A size that the kit cannot draw stops the run with an error: a finger narrower than 0.42 um, a length below the device's shortest, a width per finger or length off the 5 nm grid, or a MIM array of less than one unit. The sizing rounds on purpose in three places, each finger up to 0.05 um, each strip up to 0.05 um, and the finger of a mirror copy that is no whole count of its unit's fingers (MB6 and MB8 are 0.222222 units of M3A and M5A) to the nearest 5 nm, and it says so in the rule of the part.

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
| MB1, MB3 | units of the bias mirrors: I0 = 0.2 uA at the role's gm/ID and length from the budget |
| M2A/B, MB2, MB7 | copies of MB1 at its finger width, so the ratio holds at every corner: 7 units in each sink, 4 in MB2 and 1 in MB7 |
| MT, MB4, MB5, MI, MU | copies of MB3 in the same way: 5 units in the tail, 1 in MB4, MB5 and MI, 8 in the booster's pull-up MU |
| M4A/B, M3A/B, M5A/B | 0.9 uA branches at the role's gm/ID and length; MB6 and MB8 copy M3A and M5A at the same current density at I0 |
| M1A/B | weak inversion at the pair's gm/ID, widened in 10 % steps until the VOUT sigma from mismatch meets the budget at tt |
| RB | the VGS difference of MB1 and MB2 at I0 over I0, solved with MB2's source lifted by RB |
| RN, RP | the folding nodes at 2/(gm/ID) of the sinks plus 0.06 V, and the mirror's VSD at 2/(gm/ID) plus 0.05 V |
| R1A to R1D, R2A to R2D | four strings of 4 MOhm in parallel for each of R1 and R2 at tt |
| M00, MP | MP carries 4 mA x 1.3 with VG at the floor of the output branch, VFB + VDSAT(M3B), at every corner and crossing, and the widest need sets it. M00 keeps at most 0.12 V drop at 4 mA everywhere, and of eight widenings the sizing takes the one with the least width of M00 plus three times MP |
| MV | 6 units of MX on BX: the minimum load at idle, and a load that the release lifts |
| CCN, CCP | half on PB, which holds PSRR at 1 kHz at ff_hot over mismatch, and as many units as F10 allows: at most 3 pF at tt, with gm1 at every corner and crossing at least 2 pi x 1 kHz x Cc x 200 / beta, while the least phase margin from 10 uA stays at 55 degrees |
| MS1, MS2, MS3, MI1, MI2, MH, MHC, MX, MY, MZ, MW, MVL, CR, CF | carried from the start-up, load-release, pulse-train and rating studies, because the model has no transients. MS2 is short and MHC holds VBPC, so that a fast VIN ramp can't lift NRDY or VBPC above VREG (`doc/sky130/soa.md`) |

The model behind the figures solves the operating point from the tables: the bias cell's current from MB1 and MB2 with RB, every mirror copy at its own VDS, VREG behind M00, and the node voltages of the amplifier and MP. The loop gain comes from a nodal solution of every transistor of the signal path (gm, gmb, gds, the drain-to-body conductance, Cgs and Cgd), CCN, CCP, CR into the booster's diode, MV, CF across R1, the divider and the 50 pF load, broken at VSENSE as the loop bench breaks it. VDSAT is the Enz and Vittoz interpolation, 4 UT in weak inversion and VOV/n in strong, with n = 1 + gmb/gm. The offset sum is that of finding F3, with the divider strips' mismatch from the kit's coefficient for res_xhigh_po.

The booster's idle state is solved as well. MU carries what MY sinks from BZ, and the drop of BZ below VREG is the VSG of MW. Below the tables' range the current of MW is carried down along the slope of weak inversion from the least VGS the table holds, and junction and gate-induced leakage are left out. The report holds that current below 10 nA at every corner and crossing, and it holds Iq at 0 A below 9.5 uA at the highest one, because I0 rises by about 40 % with low passives at 85 C.

## Finger width of the pass device and the limiter

Every finger of M00 and MP is a device of the extracted netlist, and ngspice evaluates the kit's model once for each, so the finger width sets the cost of every bench on the extracted block. The budget gives the widest finger of each (`pass.finger`, `limiter.finger`), and the sizing takes the fewest fingers that keep each finger within it. Both are 25 um, so M00 is 350 fingers of 25 um and MP 306 fingers of 24.95 um, where they were 875 and 763 fingers of 10 um.

Two rules bound the finger. It must lie on a model card: ngspice picks the card by W/nf under `ngbehavior=hsa`, and a finger outside every card of its length leaves the device without a model ("could not find a valid modelname"). The combined SKY130 library that sign-off loads holds nfet_03v3_nvt at L = 0.5 um from 0.42 um to 101 um per finger and pfet_g5v0d10v5 from 0.42 um to 1010 um. The kit's discrete library holds the native device at 10 um only. `godwit size` reads the cards of the combined library (`libs.tech/combined/continuous/models_fet.spice`) and refuses a budget finger, or a sized finger of any transistor, that no card holds at the device's length. The finger must also keep its middle within 15 um of a tap (Magic's LU.2 for N-diffusion and LU.3 for P-diffusion). The generator's guard ring taps each row above and below its fingers, so the sign-off DRC passes with fingers of 27 um (M00 325, MP 283) and fails LU.2 at 28 um. That rule is left to sign-off's DRC.

### Study

The block was sized by `make size` with both fingers at 10, 25, 40 and 100 um, on the layout of commit acb14b8 (25 um on 0194c5b, whose layout is the same), then drawn, extracted with `signoff extract` and run with `signoff sim signoff/ldo_sky130.toml BENCH --corner CORNER`. The run times are those of ngspice alone on the sign-off deck of the run, each on one core of an 8-core machine with the seven other runs of the table on the seven other cores. DRC is `signoff run signoff/ldo_sky130.toml --only drc` on the same layouts.

| finger | M00 fingers | MP fingers | extracted devices | DRC | loop run, tt, 4 mA | unload run, tt | gate RC of an MP finger | drop in one side of MP at 4 mA | area |
|---|---|---|---|---|---|---|---|---|---|
| 10 um | 875 | 763 | 1918 | clean | 22.0 s | 95.8 s | 0.9 ps | 0.19 mV | 83586 um2 |
| 25 um | 350 | 306 | 937 | clean | 10.1 s | 54.8 s | 5.3 ps | 0.18 mV | 84207 um2 |
| 40 um | 219 | 191 | 692 | 124 LU.3 and 150 LU.2 errors | 5.5 s | 40.2 s | 14 ps | 0.19 mV | 78777 um2 |
| 100 um | 88 | 77 | 445 | 42 LU.3 and 53 LU.2 errors | 4.2 s | 33.3 s | 84 ps | 0.43 mV | 87411 um2 |

| figure | corner | 10 um | 25 um | 40 um | 100 um |
|---|---|---|---|---|---|
| phase margin at 10 uA (deg) | tt | 71.4 | 71.8 | 72.0 | 72.2 |
| phase margin at 4 mA (deg) | tt | 90.6 | 90.5 | 90.6 | 90.7 |
| phase margin at 0 A (deg) | tt | 42.9 | 43.5 | 43.7 | 43.9 |
| loop gain at 4 mA (dB) | tt | 80.38 | 80.36 | 80.39 | 80.36 |
| unity-gain frequency at 10 uA (kHz) | tt | 125.4 | 127.1 | 127.8 | 128.2 |
| phase margin at 10 uA (deg) | ss_cold | 69.8 | 70.2 | 70.3 | 70.6 |
| phase margin at 4 mA (deg) | ss_cold | 89.8 | 89.7 | 89.8 | 90.0 |
| loop gain at 4 mA (dB) | ss_cold | 74.08 | 72.72 | 72.66 | 72.59 |
| load regulation (mV) | tt | 0.640 | 0.627 | 0.627 | 0.627 |
| load regulation (mV) | ss_cold | 0.707 | 0.738 | 0.740 | 0.742 |
| VG at 4 mA (V) | ss_cold | 0.278 | 0.270 | 0.269 | 0.269 |
| release overshoot (mV) | tt | 171.4 | 169.8 | 169.3 | 171.6 |
| release overshoot (mV) | ss_cold | 174.3 | 173.8 | 173.3 | 175.1 |
| release overshoot (mV) | ss_hot | 187.6 | 186.1 | 185.5 | 188.0 |
| release recovery (us) | tt | 11.8 | 12.9 | 13.2 | 13.2 |
| release recovery (us) | ss_hot | 15.3 | 15.5 | 15.4 | 14.8 |

The gate RC is that of one finger contacted at both ends, R/12 times C, with poly at 48.2 Ohm per square (Magic's extraction table) and Cgg/W of 1.07 fF/um (the pfet_g5v0d10v5 table at tt, L = 0.5 um, VSG = 1.0 V). Even at 100 um it is 1e-4 of the loop's time constant (1/(2 pi x 190 kHz) = 0.84 us) and under 0.1 % of the 100 ns load edge.

The drop is worked by hand from the drawn geometry: a finger pitch of 0.79 um, metal 1 columns of 0.23 um at 0.125 Ohm per square over the drain and source contacts, each tied up on half the finger's height, and metal 2 and metal 3 straps (0.125 and 0.047 Ohm per square) over the other half that carry a row's current to the trunk. At 10 um the straps of seven rows carry it (0.19 mV), at 25 um those of three rows (0.16 mV, and 0.02 mV in the columns), at 100 um the columns of one row (0.35 mV, and 0.09 mV in the strap). Even both sides of MP at 100 um drop only 0.87 mV, 0.2 % of MP's 0.43 V at ss_cold and 4 mA, and the drop lies inside the loop, because VSENSE is taken at the load. M00's fingers are drawn alike and drop as much.

The benches' own noise is small. Halving the unload bench's largest time step from 50 ns to 10 ns moved the overshoot by at most 0.12 mV on the 10, 40 and 100 um layouts. The step from 10 um to 25 um moves MP from the 7 um to 15 um card to the 20 um to 1010 um card, and on the schematic netlist, where the layout has no part, that alone lowers the release overshoot at tt from 176.6 mV to 168.6 mV at 40 um (`signoff sim ... unload --corner tt --schematic`). From 40 um to 100 um the card stays and the overshoot moves by 0.3 mV on the schematic. The loop gain at ss_cold and 4 mA drops 1.4 dB with the card as well, where VG sits at its floor, and load regulation there rises by 31 uV to 35 uV.

The first extracted layouts differed by more. At 100 um the release overshoot at tt was 189.5 mV against 185.1 mV at 10 um and 182.2 mV at 40 um, because the wider block gave the release booster's node BZ 25 fF more wiring. Adding capacitance to one net at a time on the 40 um block showed why: 25 fF more on BZ raised the overshoot by 6.5 mV, while 20 fF to 43 fF on BX, PB, FB, VBP, VBNC, VBPC, NRDY, BD or the folding nodes moved it by at most 1.3 mV. The layout now keeps every device on BZ in one line (`lines` in `layout/sky130/ldo.tcl`), BZ needs no spine and carries about 36 fF in every layout, and the figures above come from those layouts.

### Choice

The sizing takes 25 um for both. The latch-up rules, not the models or the loop, set the widest finger: 40 um and 100 um fail LU.2 and LU.3, 27 um passes and 28 um fails, and 25 um keeps the middle of every finger 1 um nearer its taps than 27 um does, for 5 % more devices. Its extracted figures lie within 1.6 mV and 0.6 degrees of the 10 um layout, apart from the 1.4 dB of loop gain and 31 uV of load regulation at ss_cold that the change of model card brings, its gate RC and its drop are negligible beside the loop and the 4 mA budget, and one loop run costs 2.2 times less and one unload run 1.7 times less than at 10 um. With the four divider strings that followed (Choices in the budget), drawn in pieces of at most 66 um, the block measures 328.71 um by 272.73 um, 89650 um2.

## Choices in the budget

These values were chosen by trying the sizing and simulating the result on the schematic netlist (`signoff sim build/scratch/NAME.toml dc load line psrr loop unload step startup noise --schematic --samples 0` on scratch configurations during design, only the chosen sizes kept), and then by the sign-off below.

| value | tried | chosen because |
|---|---|---|
| MZ and MW in pfet_01v8 at L = 0.5 um (`fixed`) | pfet_01v8_lvt at L = 1 um, as before | the lvt MW sourced 0.18 uA to 0.23 uA into VG at ff and 85 C (design review H2). The standard-VT device at the same drop sources about 1 pA, and VOUT at ff_hot_high and 0 A moved from 49.9 mV low to 0.85 mV |
| sinks at gm/ID 16 and 0.06 V of sink headroom (`role.sink`, `headroom.sink`) | gm/ID 12 with 0.1 V, gm/ID 12 and 16 with RN cut by hand | the floor at ss_cold fell from about 0.29 V to 0.25 V on the bench, so MP needs less width there |
| mirror at gm/ID 9 and 0.05 V of mirror headroom (`role.mirror`, `headroom.mirror`) | gm/ID 6.4 with 0.1 V | with the wider MP, VG at 0 A and ff_hot_high needs to sit within 0.37 V of VREG. With gm/ID 6.4 the PMOS cascode left saturation there and VOUT sat 3.75 mV high, and with gm/ID 9 0.76 mV at worst |
| fingers of at most 100 um for MP and M00 (`pass.finger`, `limiter.finger`) | 10 um and 40 um | the study above: 445 extracted devices against 1918, figures within 2.5 mV and 1.1 degrees of the other two once BZ stays in one line, and the widest finger that the native device's cards hold |
| M00 widenings up to 6 (`limiter.widening`) | up to 2.5 | at ss_cold VREG rose from 1.413 V to 1.434 V and MP fell from 10430 um to 7630 um, and with it its gate charge on the load release |
| I0 = 0.2 uA with the units doubled, the cascode biases at one unit (`bias`) | I0 of 0.5, 0.45 and 0.4 uA with one unit per bias branch | the beta multiplier and the VBNC and VBPC branches draw about 1 uA less, which holds Iq at ss_hot_low at 9.70 uA after extraction with the dip booster |
| MV of 6 units and no minimum-load strip (`bias.release_load`) | a 1 uA and a 2 uA strip RM from VOUT to ground, MV of 4 to 8 units | the strip made the C-extracted dc bench at ss_hot settle at VOUT = -9.5 V, a false point of the poly model. MV draws 1.2 uA at idle and more on the release, and the recovery fell from 24 us to 15 us at ss_hot on the schematic |
| CF of 6 units across R1 (`fixed`) | 0, 2, 4, 6 and 8 units | the zero lifts the least margin at 0 A on the schematic from 36 to 50 degrees, keeps VFB from being pulled below ground on start-up, and shortens the release recovery. 8 units put the step's settling over its stretch row |
| MY at 3 units of MX, CR of 20 units (`fixed`) | MY of 2, 2.5, 3 and 4 units, CR of 16 to 32 units | 3 units of MY bring the release to 174 mV on the schematic. 28 units of CR held VOUT back on start-up for over 80 us, because the booster takes a rising VOUT for a release, and 20 units start in 45 us on the schematic |
| tail of 5 units (`bias.tail`) | 4 units | PSRR at 1 kHz and ff_hot rose from -42.3 dB to -43.1 dB on the schematic |
| the dip booster `ldo_dip`, with CD of 30 units, MVB on VB and one unit in each branch (`fixed`, `bias.dip_bias`, `bias.dip_threshold`) | the options of `doc/sky130/transient.md` | the step from rest dips 378 mV and the step after a release 357 mV at ss_hot after extraction, where VOUT fell to VSS before |
| MU of 8 units (`bias.booster_pull_up`) | 5, 6 and 7 units | fewer units answer the release sooner, but take the rising VOUT of start-up for a release and stall start-up |
| four strings in each of R1 and R2 (`divider.strings`) | two strings of 2 MOhm | with fingers of 25 um the 40 extracted samples at tt gave 15.49 mV at three sigma (`signoff run signoff/ldo_sky130.toml --only drc,lvs,pex,spec` on 0194c5b with the budget's fingers at 25 um and two strings), over the row, on a sigma of 4.72 mV where the model gives 3.84 mV. The layouts of the finger study drew 3.20 mV to 3.92 mV from the same seeds (`signoff sim signoff/ldo_sky130.toml dc --corner tt --samples 40 --at iload=0` on the 10, 40 and 100 um layouts), so the row held only while the draw was kind. The divider was the largest share of the model's sum (2.38 mV of VOUT), and four times its poly area halves it |
| VOUT sigma of 3.3 mV (`offset.vout_sigma`) | 3.9 mV, 4.2 mV and 3.6 mV | with four strings the pair meets 3.9 mV at 40.8 um, so the sizing would have narrowed it and given the divider's gain back. 3.3 mV keeps the pair at 59.4 um and the model's sum at 3.24 mV. at 4.2 mV (pair of 40.5 um) the 40 extracted samples gave 15.4 mV at three sigma, over the row. At 3.6 mV (96 um) the pair's drain junction opened by 0.365 V on the fast VIN ramp at ss_cold (`make soa`) |

## Results after extraction

These figures come from `signoff run signoff/ldo_sky130.toml` in `.ci/run` on a clean clone at f3e9667, on the committed sizes (signoff 1.6c, eight cores; the same sizes end SIGNOFF OPEN with the list of `signoff/pending`). The crossings are the four locked corners beyond the specification's three. The load pulse train is run at tt, ss_hot and ss_cold only, and its figures at every corner are in `doc/sky130/transient.md`, Load pulse train.

| row | limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_low | ff_hot | ff_hot_high |
|---|---|---|---|---|---|---|---|---|
| iq, iq_crossings (uA) | at most 10 | 7.24 | 6.74 | 7.83 | 7.05 | 9.68 | 6.83 | 7.22 |
| iq_mismatch, mean plus three sigma (uA) | at most 10 | | | 9.52 | | 11.40 | | |
| phase_margin, least from 10 uA (deg) | at least 45 | 72.0 | 72.8 | 71.5 | 70.5 | 61.2 | 75.4 | 74.7 |
| psrr_1k, psrr_1k_crossings (dB) | at most -40 | -44.9 | -43.9 | -45.9 | -43.3 | -47.7 | -42.3 | -42.9 |
| psrr_1k_mismatch, mean plus three sigma (dB) | at most -40 | | -42.32 | | | | -40.81 | |
| load_reg, load_reg_crossings (mV) | at most 5 | 0.63 | 0.62 | 0.65 | 0.74 | 0.63 | 1.52 | 1.51 |
| line_reg, line_reg_crossings (mV) | at most 5 | 0.18 | 0.13 | 0.28 | 0.39 | 0.13 | 0.19 | 0.19 |
| vout_dc, vout_dc_crossings (mV) | at most 5 | 0.68 | 0.55 | 0.87 | 0.90 | 0.52 | 1.00 | 0.82 |
| mc_3sigma, mc_every_sample (mV) | at most 15 | 10.1 (-9.8 below the mean), 8.0 | | | | | | |
| rest_step_droop, rest_step_droop_crossings (mV) | at most 400 | 301.8 | 359.5 | 256.1 | 431.0 | 349.7 | 346.6 | 330.7 |
| restep_droop, restep_droop_crossings (mV, at a 10 ns step) | at most 400 | 256.8 | 313.0 | 212.6 | 394.5 | 347.3 | 382.9 | 369.5 |
| dip of the train of 1 us at each level (mV) | at most 400 | 302.4 | 360.8 | | 595.9 | | | |
| recovery of that train (us) | at most 20 | 5.5 | 5.4 | | 2.4 | | | |
| unload_overshoot (mV) | at most 200 | 174.5 | 190.0 | 158.1 | 176.5 | 178.0 | 176.4 | 175.9 |
| unload_recovery (us) | at most 20 | 13.1 | 15.0 | 10.8 | 8.5 | 13.4 | 13.8 | 13.8 |
| phase_margin_no_load (stretch, deg) | at least 45 | 43.4 | 44.6 | 43.2 | | | | |
| step_droop (stretch, mV) | at most 200 | 183.7 | 212.6 | 155.7 | | | | |
| settling (stretch, us) | at most 7.9 | 1.2 | 1.3 | 1.2 | | | | |
| noise_100k (stretch, nV/rtHz) | at most 312 | 248.3 | 255.3 | 233.2 | | | | |
| startup (stretch, us) | at most 50 | 49.7 | 40.1 | 48.3 | | | | |
| area (stretch, um2) | at most 40000 | 89685 | | | | | | |

The train of 1 us at each level ran in CI at f3e9667. CI now runs the train at 0.4 us at each level in its place, under the rows `pulse_train_fast_droop` and `pulse_train_fast_recovery`, which miss at tt, ss_hot and ss_cold and stand in `signoff/pending` (`doc/sky130/transient.md`, Trains at other timings).

The step after a release misses 400 mV at the crossings. The bench's 10 ns step does not resolve this dip, and its figures at the crossings move by tens of millivolts at a finer step, so they do not show which crossing is worst. Sign-off judges `restep_droop_crossings` on that bench and passes it, so the row stands in `signoff/pending` under the project's key `godwit:crossings:restep` (`doc/sky130/transient.md`, Load pulse train).

Of the other locked rows, `iq_mismatch` and `rest_step_droop_crossings` miss and stand in `signoff/pending`, and every other one is met. `psrr_1k_mismatch` keeps 0.81 dB to its row at ff_hot, and the load release keeps 10.0 mV at ss_hot. The step from 0.4 mA misses its stretch row at ss_hot, and the phase margin at 0 A and the area miss theirs everywhere.

## Hand checks

One figure of each kind is held against the bench or a hand calculation by the tests in `tests/test_size.py` and `tests/test_floor.py`, on the committed sizes.

| figure | model | check | how | ratio or difference |
|---|---|---|---|---|
| Iq at 0 A, tt | 7.08 uA | 7.24 uA | dc bench after extraction, above | 0.98 |
| Iq at 0 A, tt | 7.08 uA | 6.85 uA | 31 units of I0 = 0.2 uA, 0.5 uA of divider, 0.15 uA of start-up pull-up | 1.03 |
| loop gain at 1 kHz, tt, 10 uA | 149.5 | 158.0 | beta gm1 / (2 pi 1 kHz (CCN + CCP + Cgd of MP)) | 0.95 |
| floor of the output branch, ss_cold | 0.272 V at 4 mA | 0.249 V | `python -m godwit.floor`: VG where the closed-loop output resistance first reaches twice its least, in a load sweep at ss_cold | +23 mV |
| BZ below VREG at 0 A, ff_hot_high | 83.8 mV | 82.9 mV | operating point in ngspice | +0.9 mV |
| MW current into VG at 0 A, ff_hot_high | 1.81 pA | 1.37 pA | operating point in ngspice | 1.32 |
| VOUT sigma from mismatch | 3.24 mV | 3.10 mV | 300 extracted samples at tt (`signoff sim signoff/ldo_sky130.toml dc --corner tt --samples 300 --at iload=0` at 8c2636d), mean -0.23 mV, largest error 12.67 mV. The 40 samples of the sign-off above give 2.24 mV, a low draw | 1.05 |

The model's floor lies 23 mV above the bench's, so MP is sized with VG a little higher than the branch can reach, on the safe side.

## What the report says is short

| item | model | what is short |
|---|---|---|
| phase margin at 0 A (stretch) | 39.0 deg at ss_hot_low | the model reads under the bench, which gives 42.4 deg at ff_cold after extraction. Listed as `godwit:stretch:phase_margin_no_load` |
| Iq at tt (F12) | 7.08 uA, 7.24 uA after extraction | the budget of about 6 uA of finding F12. Listed as `godwit:sizing:f12_iq` |

The model has no transients, no PSRR and no regulation figures. Those rows come from sign-off only, and the booster, the hold switch and the start-up circuit are carried from their studies.

## Report


This report was made by the `make size` run that wrote the committed sizes.

<!-- sizing report: begin -->
Made by `godwit size --write --report doc/sky130/sizing.md` with the tables of open_pdks 3e0e31dcce8519a7dbb82590346db16d91b7244f and ngspice-45.

| part | device | W (um) | L (um) | fingers | rule |
|---|---|---|---|---|---|
| M00 | nfet_03v3_nvt | 8750 | 0.5 | 350 | 5 x the narrowest that keeps 0.12 V at 4 mA at every corner and crossing, for the least width of M00 and 3 x MP, in fingers of at most 25 um |
| MP | pfet_g5v0d10v5 | 7634.7 | 0.5 | 306 | 4 mA x 1.3 with VG at the floor of the output branch at every corner and crossing, widest at ss_cold (VREG = 1.434 V, floor 0.272 V), in fingers of at most 25 um |
| MT | pfet_01v8_lvt | 4 | 8 | 5 | 5 x MB3, tail |
| M1A | pfet_01v8_lvt | 59.4 | 4 | 12 | weak inversion (gm/ID at least 17 /V), widened until VOUT sigma is 3.24 mV at tt |
| M1B | pfet_01v8_lvt | 59.4 | 4 | 12 | weak inversion (gm/ID at least 17 /V), widened until VOUT sigma is 3.24 mV at tt |
| M2A | nfet_01v8 | 18.55 | 16 | 7 | 7 x MB1, sink |
| M2B | nfet_01v8 | 18.55 | 16 | 7 | 7 x MB1, sink |
| M3A | nfet_g5v0d10v5 | 5.9 | 1 | 1 | 0.9 uA at gm/ID = 17.5 /V, VGS = 0.778 V |
| M3B | nfet_g5v0d10v5 | 5.9 | 1 | 1 | 0.9 uA at gm/ID = 17.5 /V, VGS = 0.778 V |
| M4A | pfet_01v8_lvt | 18.6 | 16 | 4 | 0.9 uA at gm/ID = 9 /V, VSG = 0.633 V |
| M4B | pfet_01v8_lvt | 18.6 | 16 | 4 | 0.9 uA at gm/ID = 9 /V, VSG = 0.633 V |
| M5A | pfet_01v8_lvt | 6.9 | 1 | 1 | 0.9 uA at gm/ID = 15 /V, VGS = 0.453 V |
| M5B | pfet_01v8_lvt | 6.9 | 1 | 1 | 0.9 uA at gm/ID = 15 /V, VGS = 0.453 V |
| MB1 | nfet_01v8 | 2.65 | 16 | 1 | I0 = 0.2 uA at gm/ID = 16 /V, diode at VGS = 0.613 V |
| MB2 | nfet_01v8 | 10.6 | 16 | 4 | 4 x MB1, K of the beta multiplier |
| MB3 | pfet_01v8_lvt | 0.8 | 8 | 1 | I0 at gm/ID = 6.5 /V, diode at VSG = 0.754 V |
| MB4 | pfet_01v8_lvt | 0.8 | 8 | 1 | 1 x MB3, VBN branch |
| MB5 | pfet_01v8_lvt | 0.8 | 8 | 1 | 1 x MB3, VBNC branch |
| MB6 | nfet_g5v0d10v5 | 1.31 | 1 | 1 | 0.222222 x M3A, the same current density at 1 I0 |
| MB7 | nfet_01v8 | 2.65 | 16 | 1 | 1 x MB1, VBPC branch |
| MB8 | pfet_01v8_lvt | 1.535 | 1 | 1 | 0.222222 x M5A, the same current density at 1 I0 |
| MS1 | nfet_01v8 | 1 | 1 | 1 | carried from the load-release, start-up and rating studies |
| MS2 | nfet_01v8 | 2.4 | 4.8 | 1 | carried from the load-release, start-up and rating studies |
| MS3 | pfet_g5v0d10v5 | 0.42 | 20 | 1 | carried from the load-release, start-up and rating studies |
| MI1 | pfet_01v8 | 0.42 | 1 | 1 | carried from the load-release, start-up and rating studies |
| MI2 | nfet_01v8 | 0.42 | 1 | 1 | carried from the load-release, start-up and rating studies |
| MH | pfet_g5v0d10v5 | 1 | 0.5 | 1 | carried from the load-release, start-up and rating studies |
| MHC | pfet_g5v0d10v5 | 0.42 | 0.5 | 1 | carried from the load-release, start-up and rating studies |
| MI | pfet_01v8_lvt | 0.8 | 8 | 1 | 1 x MB3, booster bias |
| MX | nfet_01v8 | 2 | 1 | 1 | carried from the load-release, start-up and rating studies |
| MY | nfet_01v8 | 6 | 1 | 3 | carried from the load-release, start-up and rating studies |
| MU | pfet_01v8_lvt | 6.4 | 8 | 8 | 8 x MB3, booster pull-up |
| MZ | pfet_01v8 | 2 | 0.5 | 1 | carried from the load-release, start-up and rating studies |
| MW | pfet_01v8 | 120 | 0.5 | 12 | carried from the load-release, start-up and rating studies |
| MV | nfet_01v8 | 12 | 1 | 6 | 6 x MX, a load on VOUT that the release lifts with BX |
| MVL | nfet_01v8 | 12 | 0.5 | 2 | carried from the pulse-train study, a discharge of VOUT while LK is high |
| MIB | pfet_01v8_lvt | 0.8 | 8 | 1 | 1 x MB3, dip booster replica |
| MQR | nfet_01v8 | 20 | 0.5 | 4 | carried from the load-sequence study |
| MVB | nfet_01v8 | 40 | 10 | 4 | carried from the load-sequence study |
| MXR | nfet_01v8 | 2 | 1 | 1 | carried from the load-sequence study |
| MQC | nfet_01v8 | 4 | 0.5 | 1 | carried from the load-sequence study |
| MQ | nfet_01v8 | 20 | 0.5 | 4 | carried from the load-sequence study |
| MXD | nfet_01v8 | 2 | 1 | 1 | carried from the load-sequence study |
| MZP | pfet_01v8 | 10 | 0.5 | 2 | carried from the load-sequence study |
| MYP | pfet_01v8 | 10 | 0.5 | 2 | carried from the load-sequence study |
| MUN | nfet_01v8 | 5.3 | 16 | 2 | 2 x MB1, dip booster threshold, above the MYP copy of the MQ branch |
| MZN | nfet_01v8 | 1.4 | 0.35 | 1 | carried from the load-sequence study |
| MWN | nfet_01v8 | 8.4 | 0.35 | 1 | carried from the load-sequence study |
| MLK | pfet_01v8 | 1 | 0.5 | 1 | carried from the load-sequence study |
| MLD | nfet_01v8 | 1 | 0.5 | 1 | carried from the load-sequence study |
| MLN | nfet_01v8 | 12 | 0.5 | 1 | carried from the load-sequence study |

| part | device | L (um) | kOhm at tt | rule |
|---|---|---|---|---|
| R1A | res_xhigh_po_0p35 | 542.35 | 4000 | 4 strings of 4 MOhm at tt |
| R1B | res_xhigh_po_0p35 | 542.35 | 4000 | 4 strings of 4 MOhm at tt |
| R1C | res_xhigh_po_0p35 | 542.35 | 4000 | 4 strings of 4 MOhm at tt |
| R1D | res_xhigh_po_0p35 | 542.35 | 4000 | 4 strings of 4 MOhm at tt |
| R2A | res_xhigh_po_0p35 | 542.35 | 4000 | 4 strings of 4 MOhm at tt |
| R2B | res_xhigh_po_0p35 | 542.35 | 4000 | 4 strings of 4 MOhm at tt |
| R2C | res_xhigh_po_0p35 | 542.35 | 4000 | 4 strings of 4 MOhm at tt |
| R2D | res_xhigh_po_0p35 | 542.35 | 4000 | 4 strings of 4 MOhm at tt |
| RB | res_xhigh_po_0p35 | 41.05 | 303 | 60.5 mV between VGS(MB1) and VGS(MB2) at I0, 302 kOhm |
| RN | res_xhigh_po_0p35 | 125.4 | 925 | folding nodes at 2/(gm/ID) of the sinks plus 0.06 V, 0.185 V |
| RP | res_xhigh_po_0p35 | 184.15 | 1358 | VSD of the mirror at 2/(gm/ID) plus 0.05 V, 0.272 V |

| part | device | units | pF at tt | rule |
|---|---|---|---|---|
| CCN | cap_mim_m3_1 | 6 | 1.44 | 0.50 of 12 units on PB, 2.88 pF at tt, within F10, least margin 62.3 deg from 10 uA (holds 55 deg) and 39.0 deg at 0 A |
| CCP | cap_mim_m3_1 | 6 | 1.44 | 0.50 of 12 units on PB, 2.88 pF at tt, within F10, least margin 62.3 deg from 10 uA (holds 55 deg) and 39.0 deg at 0 A |
| CR | cap_mim_m3_1 | 20 | 4.80 | carried from the load-release study |
| CF | cap_mim_m3_1 | 6 | 1.44 | feed-forward across R1, carried from the start-up and load-release study |
| CD | cap_mim_m3_1 | 30 | 7.19 | carried from the load-sequence study |

| figure | unit | limit | tt | ss_hot | ff_cold | ss_cold | ss_hot_low | ff_hot | ff_hot_high | worst | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Iq at 0 A | uA | at most 9.5 | 7.08 | 6.61 | 7.57 | 7.05 | 9.49 | 6.68 | 7 | ss_hot_low | 0.0136 |
| phase margin, least from 10 uA | deg | at least 45 | 71.1 | 72.8 | 69.5 | 71.0 | 62.3 | 72.7 | 71.9 | ss_hot_low | 17.3 |
| phase margin at 0 A (stretch) | deg | at least 45 | 44.5 | 46.9 | 42.8 | 43.9 | 39.0 | 46.3 | 46.0 | ss_hot_low | -5.97 |
| unity-gain frequency at 10 uA | kHz | | 161.1 | 142.4 | 188.7 | 191.9 | 194.1 | 133.9 | 138.4 | | |
| loop gain at 1 kHz, 4 mA | dB | | 43.4 | 41.9 | 45.2 | 45.0 | 46.2 | 41.5 | 41.8 | | |
| gm1 over the F10 bound |  | at least 1 | 1.24 | 1.12 | 1.41 | 1.37 | 1.56 | 1.1 | 1.13 | ff_hot | 0.103 |
| DC loop gain at 4 mA | dB | | 92.0 | 89.2 | 92.0 | 77.9 | 87.9 | 88.5 | 92.7 | | |
| 3 sigma of VOUT from mismatch | mV | at most 15 | 9.72 | 9.72 | 9.71 | 9.96 | 9.37 | 9.59 | 9.57 | ss_cold | 5.04 |
| limiter drop at 4 mA | mV | at most 120 | 25.0 | 25.0 | 25.0 | 66.3 | 25.0 | 25.0 | 25.0 | ss_cold | 53.7 |
| MP current with VG at the floor (F2) | mA | at least 5.2 | 64.4 | 16.7 | 159.7 | 5.21 | 14.5 | 35.4 | 147.0 | ss_cold | 0.00944 |
| VG at 4 mA | V | | 0.692 | 0.507 | 0.861 | 0.29 | 0.507 | 0.622 | 1.04 | | |
| floor of the output branch at 4 mA | V | | 0.325 | 0.362 | 0.279 | 0.272 | 0.38 | 0.363 | 0.368 | | |
| booster current into VG at 0 A | nA | at most 10 | 7.33e-06 | 0.000567 | 4.64e-09 | 9.29e-10 | 0.000737 | 0.00158 | 0.00181 | ff_hot_high | 10 |

| device | least VDS - VDSAT (V) | corner | load |
|---|---|---|---|
| MT | 0.090 | ss_cold | 4 mA |
| M1A | 0.340 | ff_hot_high | 0 mA |
| M1B | 0.340 | ff_hot_high | 0 mA |
| M2A | 0.027 | ss_cold | 4 mA |
| M2B | 0.027 | ss_cold | 4 mA |
| M3A | 0.370 | ss_cold | 4 mA |
| M3B | 0.018 | ss_cold | 4 mA |
| M4A | 0.018 | ff_hot | 0 mA |
| M4B | 0.018 | ff_hot | 0 mA |
| M5A | -0.013 | ff_hot_high | 4 mA |
| M5B | -0.110 | ff_hot_high | 0 mA |
| MP | 0.287 | ss_hot_low | 4 mA |
<!-- sizing report: end -->
