# Loop equations and their agreement with ngspice

The sizing engine `godwit.loop` predicts the loop of the regulator from the energy-harvesting paper's equations (6) to (14) (section III), with every small-signal quantity read from the device tables at the device's own VDS, VSB, corner and temperature. This page holds the engine against ngspice on the open loop of the paper's figure 9, on the thin-oxide devices of both kits, and shows one operating point worked by hand.

## The agreement bench

The amplifier is the folded cascode of the paper's figure 8 with a PMOS input pair in weak inversion, driving a PMOS common-source stage that stands for the pass device. The schematics are `design/sky130/agreement.sch` and `design/sg13g2/agreement.sch`, and `make agreement-netlist` netlists them. The instance names follow the paper's numbering.

| device | role | SKY130, W / L (um), fingers | SG13G2, W / L (um), fingers |
|---|---|---|---|
| M1A, M1B | input pair, body on the common source | pfet_01v8 20 / 1, 4 | sg13_lv_pmos 8 / 2, 2 |
| M2A, M2B | folding sinks | nfet_01v8 5 / 4, 1 | sg13_lv_nmos 6 / 4, 1 |
| M2R | diode that biases the sinks | nfet_01v8 5 / 4, 1 | sg13_lv_nmos 6 / 4, 1 |
| M3A, M3B | NMOS cascodes | nfet_01v8 5 / 1, 1 | sg13_lv_nmos 4 / 1, 1 |
| M4A, M4B | PMOS cascodes | pfet_01v8 20 / 1, 4 | sg13_lv_pmos 10 / 1, 2 |
| M5A, M5B | PMOS mirror | pfet_01v8 6 / 4, 1 | sg13_lv_pmos 20 / 2, 4 |
| M6 | common-source stage | pfet_01v8 800 / 0.5, 160 | sg13_lv_pmos 350 / 0.25, 70 |

The testbench (written by `godwit.agreement`) holds the ideal parts:

| condition | SKY130 | SG13G2 |
|---|---|---|
| VDD | 1.8 V | 1.2 V |
| VREF, VOUT | 0.5 V, 1.0 V | 0.3 V, 0.6 V |
| tail current into the common source | 1 uA | 1 uA |
| current into the sink diode | 1.5 uA | 1.5 uA |
| VBNC, VBPC | 0.90 V, 0.45 V | 0.48 V, 0.67 V |
| divider R1 = R2 | 1 MOhm | 1 MOhm |
| RL for 10 uA and for 4 mA | 100 kOhm, 250 Ohm | 60 kOhm, 150 Ohm |
| CL, Cc | 50 pF, 3 pF | 50 pF, 3 pF |

Cc runs from VOUT to PB, the source of the output-side PMOS cascode M4B, because the paper's zero (10) lies at that node. The loop is closed at DC through a 1 TH inductor from the divider tap to the input VFB and driven through a 1 MF capacitor, and the bench reads the loop gain as minus v(tap) over v(fb). The corners are tt at 37 C, ss at 85 C and ff at -20 C.

Every finger must lie in the width range that its table describes (the 5 um to 7 um bin of the tables' 5 um fingers on SKY130, 2 um to 12.5 um on SG13G2), and the engine refuses other fingers. A single SG13G2 finger of 350 um carries less current than a 5 um one, and a 2 um SKY130 finger lies in another model bin, so neither can be read from the tables.

## Where the engine departs from the paper

- Finding F4: one folding-node resistance, ro1 parallel ro2, is used in (6) and (9), and gmb is added to the gm of both cascodes.
- The drain-to-body conductance of impact ionisation (`gdb_id` in the tables) is placed in parallel with each drain it loads. On SKY130 it sets the output resistance of the PMOS cascode, which it bypasses. At ff, -20 C and 4 mA, with 1.02 V across M4B, it lowers that resistance from 10.8 GOhm to 1.48 GOhm, and without it the engine overstated the gain there by 3.3 dB.
- The crossover of the loop is beta gm1 / Cc, where (13) gives gm1 / Cc for H(s) without the divider.
- The gain, crossover and phase margin come from the network of figure 9 solved node by node at VG, PB and VOUT, with MP's Cgg less its Cgd from VG to ground and its Cgd from VG to VOUT (Cgd counted once), half of the pair's current entering VG and half entering PB through the mirror with its pole at DA. With Cc on the cascode source the second pole is not the gm6 / CL of (12), and in by-hand runs of `python -m godwit.agreement` on SKY130 before the network was written, the closed form (14) put the margin 7 to 16 degrees away from ngspice. The engine still reports (10) to (14) as `zero_hz`, `pole1_hz`, `pole2_hz`, `w0_hz` and `pm_closed_form_deg`.

## Results

The engine and ngspice must agree within 3 dB on DC gain, 30% on the unity-gain frequency and 10 degrees on phase margin at every corner and load. Run `make agreement` to repeat the table below and rewrite it here, or `make agreement-check` to check without writing.

<!-- Agreement table: written by make agreement, do not edit by hand -->
Run by `make agreement` (python -m godwit.agreement --write doc/agreement.md) on 2026-12-24 with ngspice-45 and the kits sky130 (open_pdks 3e0e31dcce8519a7dbb82590346db16d91b7244f), ihp-sg13g2 (ihp-sg13g2 CHANGELOG [Unreleased] - 2024-10-14), in 19 s.

| kit | corner | load | figure | engine | ngspice | error | allowed | |
|---|---|---|---|---|---|---|---|---|
| sky130 | ff | 10u | gain_db | 96.68 | 96.60 | +0.07 | 3 | agrees |
| sky130 | ff | 10u | ugf_hz | 255.6 kHz | 254.3 kHz | +0.5% | 30% | agrees |
| sky130 | ff | 10u | pm_deg | 84.03 | 83.83 | +0.20 | 10 | agrees |
| sky130 | ff | 4m | gain_db | 84.06 | 83.28 | +0.78 | 3 | agrees |
| sky130 | ff | 4m | ugf_hz | 232.3 kHz | 230.4 kHz | +0.8% | 30% | agrees |
| sky130 | ff | 4m | pm_deg | 93.17 | 93.04 | +0.12 | 10 | agrees |
| sky130 | ss | 10u | gain_db | 96.05 | 95.97 | +0.08 | 3 | agrees |
| sky130 | ss | 10u | ugf_hz | 209.3 kHz | 207.9 kHz | +0.7% | 30% | agrees |
| sky130 | ss | 10u | pm_deg | 85.91 | 85.65 | +0.26 | 10 | agrees |
| sky130 | ss | 4m | gain_db | 85.58 | 85.35 | +0.23 | 3 | agrees |
| sky130 | ss | 4m | ugf_hz | 187.0 kHz | 185.3 kHz | +0.9% | 30% | agrees |
| sky130 | ss | 4m | pm_deg | 93.19 | 93.06 | +0.13 | 10 | agrees |
| sky130 | tt | 10u | gain_db | 96.35 | 96.30 | +0.05 | 3 | agrees |
| sky130 | tt | 10u | ugf_hz | 222.1 kHz | 220.7 kHz | +0.6% | 30% | agrees |
| sky130 | tt | 10u | pm_deg | 85.26 | 85.07 | +0.19 | 10 | agrees |
| sky130 | tt | 4m | gain_db | 86.20 | 85.94 | +0.25 | 3 | agrees |
| sky130 | tt | 4m | ugf_hz | 199.9 kHz | 198.3 kHz | +0.8% | 30% | agrees |
| sky130 | tt | 4m | pm_deg | 93.16 | 93.05 | +0.11 | 10 | agrees |
| ihp-sg13g2 | ff | 10u | gain_db | 74.53 | 72.11 | +2.41 | 3 | agrees |
| ihp-sg13g2 | ff | 10u | ugf_hz | 326.7 kHz | 323.2 kHz | +1.1% | 30% | agrees |
| ihp-sg13g2 | ff | 10u | pm_deg | 91.06 | 90.98 | +0.09 | 10 | agrees |
| ihp-sg13g2 | ff | 4m | gain_db | 59.60 | 57.36 | +2.25 | 3 | agrees |
| ihp-sg13g2 | ff | 4m | ugf_hz | 304.0 kHz | 301.8 kHz | +0.7% | 30% | agrees |
| ihp-sg13g2 | ff | 4m | pm_deg | 93.05 | 93.02 | +0.03 | 10 | agrees |
| ihp-sg13g2 | ss | 10u | gain_db | 66.78 | 66.30 | +0.48 | 3 | agrees |
| ihp-sg13g2 | ss | 10u | ugf_hz | 243.9 kHz | 241.5 kHz | +1.0% | 30% | agrees |
| ihp-sg13g2 | ss | 10u | pm_deg | 91.25 | 91.03 | +0.22 | 10 | agrees |
| ihp-sg13g2 | ss | 4m | gain_db | 53.62 | 52.96 | +0.66 | 3 | agrees |
| ihp-sg13g2 | ss | 4m | ugf_hz | 225.6 kHz | 224.5 kHz | +0.5% | 30% | agrees |
| ihp-sg13g2 | ss | 4m | pm_deg | 93.10 | 93.04 | +0.06 | 10 | agrees |
| ihp-sg13g2 | tt | 10u | gain_db | 70.63 | 69.63 | +1.00 | 3 | agrees |
| ihp-sg13g2 | tt | 10u | ugf_hz | 276.3 kHz | 272.9 kHz | +1.2% | 30% | agrees |
| ihp-sg13g2 | tt | 10u | pm_deg | 91.17 | 91.01 | +0.16 | 10 | agrees |
| ihp-sg13g2 | tt | 4m | gain_db | 56.23 | 55.08 | +1.15 | 3 | agrees |
| ihp-sg13g2 | tt | 4m | ugf_hz | 256.3 kHz | 254.3 kHz | +0.8% | 30% | agrees |
| ihp-sg13g2 | tt | 4m | pm_deg | 93.07 | 93.04 | +0.03 | 10 | agrees |
<!-- End of the agreement table -->

## Hand calculation

SKY130, tt, 37 C, RL = 100 kOhm (10 uA of load and 0.5 uA of divider). The operating point comes from the tables at the engine's node voltages (VG = 1.021 V, FB = 0.275 V, PB = 1.468 V), read with `godwit.loop.operating_point` in a Python session by hand.

| device | ID | gm/ID | gds/ID | gmb/gm | ro |
|---|---|---|---|---|---|
| M1B | 0.50 uA | 17.11 /V | 0.0301 /V | 0.285 | 66.4 MOhm |
| M2B | 1.46 uA | 16.31 /V | 0.1053 /V | 0.242 | 6.49 MOhm |
| M3B | 0.964 uA | 21.35 /V | 0.1467 /V | 0.208 | 7.07 MOhm |
| M4B | 0.964 uA | 17.02 /V | 0.0561 /V | 0.236 | 18.5 MOhm |
| M5B | 0.964 uA | 11.83 /V | 0.0368 /V | 0.256 | 28.2 MOhm |
| M6 | 10.5 uA | 17.94 /V | 0.1323 /V | 0.276 | 0.72 MOhm |

- gm1 = 17.11 /V x 0.50 uA = 8.55 uS.
- The folding node is ro1 parallel ro2 = 5.91 MOhm.
- The NMOS side gives (gm3 + gmb3) ro3 (ro1 || ro2) = 21.35 x 1.208 x 0.964 uA x 7.07 MOhm x 5.91 MOhm = 1.04 GOhm.
- The PMOS side gives (gm4 + gmb4) ro4 ro5 = 17.02 x 1.236 x 0.964 uA x 18.5 MOhm x 28.2 MOhm = 10.6 GOhm.
- In parallel they make Rout = 0.946 GOhm, so Ad1 = gm1 Rout = 8090.
- The output stage gives Ad2 = gm6 (RL || R1 + R2 || ro6) = 17.94 x 10.5 uA x 84.1 kOhm = 15.85.
- The loop gain is beta Ad1 Ad2 = 0.5 x 8090 x 15.85 = 64100, or 96.1 dB. The engine gives 96.2 dB.
- The crossover is beta gm1 / (2 pi Cc) = 0.5 x 8.55 uS / (2 pi x 3 pF) = 227 kHz. The engine gives 222 kHz, 2.3% lower, because the second poles take some of the gain near the crossover.

The test `test_engine_against_hand_calculation` repeats this calculation and holds it within 10% of the engine.

## Offset

The engine's input-referred offset is sigma1^2 + (gm2/gm1)^2 sigma2^2 + (gm5/gm1)^2 sigma5^2 (finding F3), with each sigma the pair difference A_VT / sqrt(WL) from the tables. The divider's resistors are ideal in this bench, so they add nothing. A run of 40 mismatched copies of the open loop at tt, 37 C and 10 uA (the kits' mismatch models, `.option seed=7`, one deck) gave the spread below, held within the 90% bounds of a 40-sample sigma (0.812 to 1.183).

| kit | engine | 40 samples | ratio |
|---|---|---|---|
| SKY130 | 4.47 mV | 5.08 mV | 1.135 |
| SG13G2 | 3.11 mV | 3.08 mV | 0.990 |

These figures are from `pytest tests/test_agreement.py -s`. The engine leaves out the cascodes and the threshold-driven spread of beta, which the SKY130 models tie to the threshold draw. Note that the SKY130 ratio sits near the upper bound.

## The planted fault

`tests/faults/pmos_table_for_nmos.patch` is a deliberate test bug that hands the engine the PMOS table of the same kit for every NMOS device. It is a `[[fault]]` of `signoff/ldo_sky130.toml` with the command `make agreement-check`. With the patch applied, 20 of the 36 figures disagree or have no result, and the check prints `agreement: FAIL`.
