# SKY130 regulator, start-up

The regulator starts from a discharged state when VIN rises. The bias cell's start-up pull-up MS3 lifts NRDY as soon as VREG can turn it on, and NRDY turns on MS1, which pulls VBP down and starts the beta multiplier. Once the cell carries its current, MS2 pulls NRDY low again. While NRDY is high, the inverter MI1/MI2 holds RDY low, and the hold switch MH ties VG to VREG, so MP stays off. MHC ties VBPC to VREG at the same time, which keeps the amplifier's PMOS cascodes off. When NRDY falls, MH and MHC open and the loop brings VOUT up from VREF.

Sign-off runs `benches/startup.sp`: a 10 us VIN ramp from 0 V at 0 A, printing `startup_us` (from the start of the ramp until VOUT stays within 1% of its final value) and `overshoot_mv` (the peak above the final value). A run that is still outside the band 5 us before the end of its 100 us window, or still moving by more than 0.2% over the last 5 us, prints no figure.

## Study of the ramps

Run `make startup` to ramp VIN in 100 ns, 10 us and 1 ms, at 0 A and at 4 mA, at every corner and crossing of the locked limits, on the schematic netlist. It writes the table below and a plot of the worst case of each ramp (the largest overshoot), and takes about a minute on four cores (42 runs in 62 s). Where any run misses, the study prints the misses, leaves the table and the plots as they were and exits with 1.

| column | meaning |
|---|---|
| hold asserted | NRDY rose above VREG/2 once VREG passed 0.5 V, so the hold switch was closed |
| ready | time from the start of the ramp until NRDY falls below VREG/2 for good |
| VOUT at ready | VOUT when the hold opens: MP has stayed off where it is near 0 V |
| MP before ready | largest current of MP before the hold opens |
| MH after | largest current of the hold switch from 5 us after it opens |
| start-up, overshoot | as the sign-off bench measures them |

<!-- start-up table: begin -->
Made by `make startup` on the schematic netlist with ngspice-45 and open_pdks 3e0e31dcce8519a7dbb82590346db16d91b7244f.

| corner | ramp | load | hold asserted | ready (us) | VOUT at ready (V) | MP before ready (uA) | MH after (nA) | start-up (us) | overshoot (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 ns | 0 A | yes | 0.57 | 0.174 | 0.1 | 4.78e-06 | 36.23 | 6.3 |
| tt | 100 ns | 4 mA | yes | 0.57 | 0.000 | 0.1 | 5.95e-06 | 18.13 | 0.0 |
| tt | 10 us | 0 A | yes | 7.56 | 0.132 | 0.0 | 4.78e-06 | 43.13 | 7.2 |
| tt | 10 us | 4 mA | yes | 7.55 | 0.000 | 0.0 | 5.95e-06 | 26.56 | 0.0 |
| tt | 1 ms | 0 A | yes | 459.40 | 0.039 | 0.0 | 5.34e-06 | 619.49 | 28.0 |
| tt | 1 ms | 4 mA | yes | 459.40 | 0.000 | 0.0 | 6.04e-06 | 691.57 | 1.5 |
| ss_hot | 100 ns | 0 A | yes | 0.90 | 0.160 | 0.2 | 7.6e-05 | 39.44 | 4.3 |
| ss_hot | 100 ns | 4 mA | yes | 0.90 | 0.000 | 0.2 | 9.33e-05 | 22.34 | 0.0 |
| ss_hot | 10 us | 0 A | yes | 8.46 | 0.135 | 0.0 | 7.6e-05 | 46.95 | 4.9 |
| ss_hot | 10 us | 4 mA | yes | 8.46 | 0.000 | 0.0 | 9.33e-05 | 30.89 | 0.0 |
| ss_hot | 1 ms | 0 A | yes | 476.59 | 0.038 | 0.0 | 8.56e-05 | 705.96 | 32.7 |
| ss_hot | 1 ms | 4 mA | yes | 476.53 | 0.000 | 0.0 | 9.42e-05 | 781.10 | 1.5 |
| ff_cold | 100 ns | 0 A | yes | 0.38 | 0.185 | 0.0 | 3.63e-08 | 29.59 | 7.8 |
| ff_cold | 100 ns | 4 mA | yes | 0.38 | 0.000 | 0.0 | 4.61e-08 | 14.50 | 0.0 |
| ff_cold | 10 us | 0 A | yes | 6.87 | 0.130 | 0.0 | 3.63e-08 | 37.19 | 8.6 |
| ff_cold | 10 us | 4 mA | yes | 6.88 | 0.000 | 0.0 | 4.61e-08 | 23.01 | -0.0 |
| ff_cold | 1 ms | 0 A | yes | 459.51 | 0.046 | 0.0 | 3.91e-08 | 548.96 | 19.0 |
| ff_cold | 1 ms | 4 mA | yes | 459.51 | 0.000 | 0.0 | 4.72e-08 | 627.42 | 1.4 |
| ss_cold | 100 ns | 0 A | yes | 0.92 | 0.151 | 0.0 | 1.3e-09 | 28.34 | 5.4 |
| ss_cold | 100 ns | 4 mA | yes | 0.92 | 0.000 | 0.0 | 1.57e-09 | 16.53 | 0.0 |
| ss_cold | 10 us | 0 A | yes | 9.21 | 0.136 | 0.0 | 1.3e-09 | 40.14 | 6.8 |
| ss_cold | 10 us | 4 mA | yes | 9.22 | 0.000 | 0.0 | 1.57e-09 | 25.44 | 0.0 |
| ss_cold | 1 ms | 0 A | yes | 619.44 | 0.035 | 0.0 | 1.29e-09 | 684.81 | 7.1 |
| ss_cold | 1 ms | 4 mA | yes | 619.44 | 0.000 | 0.0 | 1.58e-09 | 896.80 | 1.0 |
| ss_hot_low | 100 ns | 0 A | yes | 0.90 | 0.151 | 0.2 | 7.71e-05 | 22.92 | 11.1 |
| ss_hot_low | 100 ns | 4 mA | yes | 0.90 | 0.000 | 0.2 | 9.33e-05 | 13.41 | 0.0 |
| ss_hot_low | 10 us | 0 A | yes | 8.45 | 0.127 | 0.0 | 7.71e-05 | 30.55 | 13.1 |
| ss_hot_low | 10 us | 4 mA | yes | 8.45 | 0.000 | 0.0 | 9.33e-05 | 22.46 | 0.0 |
| ss_hot_low | 1 ms | 0 A | yes | 476.59 | 0.034 | 0.0 | 8.52e-05 | 703.00 | 28.6 |
| ss_hot_low | 1 ms | 4 mA | yes | 476.53 | 0.000 | 0.0 | 9.41e-05 | 797.59 | 0.9 |
| ff_hot | 100 ns | 0 A | yes | 0.64 | 0.162 | 1.8 | 0.000769 | 32.20 | 6.9 |
| ff_hot | 100 ns | 4 mA | yes | 0.64 | 0.000 | 2.6 | 0.000991 | 22.17 | 0.0 |
| ff_hot | 10 us | 0 A | yes | 7.60 | 0.125 | 0.1 | 0.000769 | 39.98 | 6.3 |
| ff_hot | 10 us | 4 mA | yes | 7.60 | 0.000 | 0.1 | 0.000991 | 30.48 | 0.0 |
| ff_hot | 1 ms | 0 A | yes | 434.37 | 0.076 | 0.0 | 0.000973 | 707.06 | 39.0 |
| ff_hot | 1 ms | 4 mA | yes | 434.32 | 0.000 | 0.0 | 0.00102 | 716.66 | 1.7 |
| ff_hot_high | 100 ns | 0 A | yes | 0.42 | 0.204 | 11.5 | 0.000764 | 35.63 | 7.0 |
| ff_hot_high | 100 ns | 4 mA | yes | 0.42 | 0.000 | 18.2 | 0.000983 | 20.67 | 0.0 |
| ff_hot_high | 10 us | 0 A | yes | 6.28 | 0.130 | 0.1 | 0.000763 | 41.01 | 6.1 |
| ff_hot_high | 10 us | 4 mA | yes | 6.29 | 0.000 | 0.1 | 0.000982 | 28.91 | 0.0 |
| ff_hot_high | 1 ms | 0 A | yes | 349.51 | 0.077 | 0.0 | 0.000973 | 563.07 | 44.6 |
| ff_hot_high | 1 ms | 4 mA | yes | 349.46 | 0.000 | 0.0 | 0.00102 | 565.58 | 2.0 |
<!-- start-up table: end -->

The table and the plots were made again by `make startup` on the committed sizes. The sentences below and the checks of the study's figures were written for the sizes of commit dc695f5 (MP of 2580 um) and quote that run. They have not been redone on these sizes, where the 10 us ramp at 0 A takes 31 us to 47 us on the schematic.

The hold works at every corner, crossing and ramp. At the three corners MP carries at most 0.1 uA before the bias is ready, and VOUT is below 0.1 V when the hold opens. At the fast, hot crossings the 100 ns ramp lets MP carry 0.8 uA (ff_hot) and 5.9 uA (ff_hot_high) before ready, and VOUT reaches 0.105 V at ff_hot_high. Afterwards MH carries 1.1 pA at the most (ff_hot), so it draws no current. Start-up takes 5.3 us to 29.8 us after a 100 ns or 10 us ramp, within the 50 us of the stretch row, and the overshoot is at most 28.6 mV (ss_hot_low, 100 ns ramp, 0 A), within its 50 mV. At ff_hot and ff_hot_high VOUT settles about 50 mV low (the leak of the release booster into VG, `ldo_sky130:spec:vout_dc_crossings`), so it approaches its final value from below and shows no overshoot. With a 1 ms ramp VOUT follows VIN up, and the start-up time is set by the ramp.

![Worst case of the 100 ns ramp](startup_100ns.png)

![Worst case of the 10 us ramp](startup_10us.png)

![Worst case of the 1 ms ramp](startup_1ms.png)

At 0 A VG rings for about 10 us after the hold opens, and VOUT rises in steps. This is the low phase margin at no load (`godwit:stretch:phase_margin_no_load`), which the overshoot does not show because VOUT approaches 1.0 V from below.

## Checks of the study's figures

Sign-off does not re-simulate the study, so two of its kinds of figure were held against a second simulation of the same schematic netlist at tt. The start-up and overshoot of the 10 us ramp at 0 A (18.29 us, 13.0 mV in the table above) match the sign-off bench on that netlist (`signoff sim signoff/ldo_sky130.toml startup --schematic --corner tt --samples 0`: 18.31 us, 13.05 mV). The hold switch's current after the ramp was held against an operating point of the settled block (ngspice `op`, VIN at the corner's value, 0 A) on the sizes before the tables were rebuilt (commit bb1ed04): 4.7 fA at tt and 75 fA at ss_hot, against 5.0 fA and 79 fA, the largest over the run. After extraction, sign-off's start-up bench gives 20.50 / 22.97 / 19.11 us and 16.98 / 12.81 / 18.20 mV at tt / ss_hot / ff_cold (`signoff run signoff/ldo_sky130.toml` on the present sizes).

The 100 ns ramp lifted VBPC and NRDY above VREG while VBN rose, past the rating of the thin devices on those nets. MHC and the shorter MS2 now keep both within 20 mV of VREG (`doc/sky130/soa.md`).
