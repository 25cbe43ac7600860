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
| tt | 100 ns | 0 A | yes | 0.61 | 0.172 | 2.5 | 4.83e-06 | 26.37 | 8.9 |
| tt | 100 ns | 4 mA | yes | 0.62 | 0.096 | 3406.5 | 5.98e-06 | 12.75 | 0.0 |
| tt | 10 us | 0 A | yes | 7.64 | 0.134 | 0.2 | 4.82e-06 | 36.36 | 8.9 |
| tt | 10 us | 4 mA | yes | 7.63 | 0.052 | 2483.8 | 5.97e-06 | 22.27 | 0.0 |
| tt | 1 ms | 0 A | yes | 459.99 | 0.043 | 0.0 | 5.37e-06 | 616.85 | 25.2 |
| tt | 1 ms | 4 mA | yes | 459.94 | 0.000 | 0.0 | 6.07e-06 | 693.70 | 1.4 |
| ss_hot | 100 ns | 0 A | yes | 0.97 | 0.171 | 30.0 | 7.66e-05 | 30.02 | 5.8 |
| ss_hot | 100 ns | 4 mA | yes | 0.96 | 0.115 | 3599.1 | 9.35e-05 | 16.80 | 0.0 |
| ss_hot | 10 us | 0 A | yes | 8.56 | 0.143 | 8.8 | 7.64e-05 | 38.20 | 5.1 |
| ss_hot | 10 us | 4 mA | yes | 8.56 | 0.091 | 3308.2 | 9.35e-05 | 25.74 | 0.0 |
| ss_hot | 1 ms | 0 A | yes | 477.29 | 0.038 | 0.0 | 8.6e-05 | 703.13 | 30.0 |
| ss_hot | 1 ms | 4 mA | yes | 477.23 | 0.000 | 1.0 | 9.44e-05 | 781.27 | 1.4 |
| ff_cold | 100 ns | 0 A | yes | 0.40 | 0.182 | 0.1 | 3.68e-08 | 23.89 | 10.1 |
| ff_cold | 100 ns | 4 mA | yes | 0.40 | 0.071 | 2988.0 | 4.65e-08 | 9.29 | 0.0 |
| ff_cold | 10 us | 0 A | yes | 6.93 | 0.134 | 0.0 | 3.68e-08 | 32.83 | 10.4 |
| ff_cold | 10 us | 4 mA | yes | 6.94 | 0.006 | 297.2 | 4.65e-08 | 19.35 | 0.0 |
| ff_cold | 1 ms | 0 A | yes | 459.88 | 0.052 | 0.0 | 3.95e-08 | 546.10 | 16.0 |
| ff_cold | 1 ms | 4 mA | yes | 459.93 | 0.000 | 0.0 | 4.76e-08 | 632.04 | 1.3 |
| ss_cold | 100 ns | 0 A | yes | 0.98 | 0.149 | 0.0 | 1.31e-09 | 24.73 | 7.9 |
| ss_cold | 100 ns | 4 mA | yes | 0.99 | 0.057 | 2711.9 | 1.58e-09 | 11.97 | 0.0 |
| ss_cold | 10 us | 0 A | yes | 9.30 | 0.136 | 0.0 | 1.31e-09 | 34.30 | 8.0 |
| ss_cold | 10 us | 4 mA | yes | 9.30 | 0.043 | 2244.1 | 1.58e-09 | 20.73 | 0.0 |
| ss_cold | 1 ms | 0 A | yes | 620.03 | 0.038 | 0.0 | 1.3e-09 | 684.17 | 2.3 |
| ss_cold | 1 ms | 4 mA | yes | 620.03 | 0.000 | 0.0 | 1.59e-09 | 901.31 | 1.0 |
| ss_hot_low | 100 ns | 0 A | yes | 0.97 | 0.153 | 11.8 | 7.76e-05 | 19.49 | 15.5 |
| ss_hot_low | 100 ns | 4 mA | yes | 0.97 | 0.074 | 3080.0 | 9.35e-05 | 10.26 | 0.0 |
| ss_hot_low | 10 us | 0 A | yes | 8.55 | 0.130 | 2.7 | 7.75e-05 | 27.92 | 14.3 |
| ss_hot_low | 10 us | 4 mA | yes | 8.56 | 0.056 | 2620.2 | 9.35e-05 | 18.99 | 0.0 |
| ss_hot_low | 1 ms | 0 A | yes | 477.29 | 0.034 | 0.0 | 8.56e-05 | 699.65 | 25.7 |
| ss_hot_low | 1 ms | 4 mA | yes | 477.23 | 0.000 | 0.5 | 9.43e-05 | 797.16 | 0.9 |
| ff_hot | 100 ns | 0 A | yes | 0.69 | 0.165 | 8.1 | 0.000777 | 25.06 | 8.4 |
| ff_hot | 100 ns | 4 mA | yes | 0.68 | 0.085 | 3263.0 | 0.000995 | 16.15 | 0.0 |
| ff_hot | 10 us | 0 A | yes | 7.70 | 0.129 | 0.7 | 0.000776 | 34.82 | 8.4 |
| ff_hot | 10 us | 4 mA | yes | 7.71 | 0.041 | 2106.4 | 0.000994 | 25.89 | 0.0 |
| ff_hot | 1 ms | 0 A | yes | 434.48 | 0.072 | 0.0 | 0.000975 | 705.43 | 37.2 |
| ff_hot | 1 ms | 4 mA | yes | 434.43 | 0.000 | 0.0 | 0.00103 | 717.59 | 1.6 |
| ff_hot_high | 100 ns | 0 A | yes | 0.45 | 0.209 | 35.4 | 0.000774 | 23.60 | 8.4 |
| ff_hot_high | 100 ns | 4 mA | yes | 0.45 | 0.142 | 3781.5 | 0.000986 | 13.79 | 0.0 |
| ff_hot_high | 10 us | 0 A | yes | 6.37 | 0.134 | 1.0 | 0.00077 | 34.72 | 7.1 |
| ff_hot_high | 10 us | 4 mA | yes | 6.37 | 0.049 | 2335.7 | 0.000985 | 24.19 | 0.0 |
| ff_hot_high | 1 ms | 0 A | yes | 349.73 | 0.074 | 0.0 | 0.000975 | 561.66 | 42.7 |
| ff_hot_high | 1 ms | 4 mA | yes | 349.68 | 0.000 | 0.0 | 0.00103 | 566.31 | 2.0 |
<!-- start-up table: end -->

The table and the plots were made again by `make startup` at c9a7c4c, with M00 and MP in fingers of 25 um and four strings in each divider resistor. The paragraph after the next one and the checks of the study's figures were written for the sizes of commit dc695f5 (MP of 2580 um) and quote that run. They have not been redone on these sizes, where the 10 us ramp at 0 A takes 27.9 us to 38.2 us on the schematic.

On these sizes the hold no longer keeps MP off at 4 mA on the 100 ns and 10 us ramps. MP carries 0.30 mA to 3.8 mA before the bias is ready (ff_cold, 10 us ramp, to ff_hot_high, 100 ns ramp), VOUT is at most 0.14 V when the hold opens, and start-up then takes 9.3 us to 25.9 us without overshoot. At 0 A MP carries at most 35.4 uA before ready (ff_hot_high, 100 ns ramp). The fingers of 10 um (38789f1) gave 0.47 mA to 3.8 mA and 28.6 uA. The same table came out of the committed sizes of c996056, before the common-centroid layout, so the change came with the load-sequence work (the dip booster with MVB, and MU of eight units) after the table was last made at 6068ed5. Which path turns MP on was not probed. No row of the specification judges the current before ready, and MP is a thick-oxide device that VIN cannot overstress.

The hold works at every corner, crossing and ramp. At the three corners MP carries at most 0.1 uA before the bias is ready, and VOUT is below 0.1 V when the hold opens. At the fast, hot crossings the 100 ns ramp lets MP carry 0.8 uA (ff_hot) and 5.9 uA (ff_hot_high) before ready, and VOUT reaches 0.105 V at ff_hot_high. Afterwards MH carries 1.1 pA at the most (ff_hot), so it draws no current. Start-up takes 5.3 us to 29.8 us after a 100 ns or 10 us ramp, within the 50 us of the stretch row, and the overshoot is at most 28.6 mV (ss_hot_low, 100 ns ramp, 0 A), within its 50 mV. At ff_hot and ff_hot_high VOUT settles about 50 mV low (the leak of the release booster into VG, `ldo_sky130:spec:vout_dc_crossings`), so it approaches its final value from below and shows no overshoot. With a 1 ms ramp VOUT follows VIN up, and the start-up time is set by the ramp.

![Worst case of the 100 ns ramp](startup_100ns.png)

![Worst case of the 10 us ramp](startup_10us.png)

![Worst case of the 1 ms ramp](startup_1ms.png)

At 0 A VG rings for about 10 us after the hold opens, and VOUT rises in steps. This is the low phase margin at no load (`godwit:stretch:phase_margin_no_load`), which the overshoot does not show because VOUT approaches 1.0 V from below.

## Checks of the study's figures

Sign-off does not re-simulate the study, so two of its kinds of figure were held against a second simulation of the same schematic netlist at tt. The start-up and overshoot of the 10 us ramp at 0 A (18.29 us, 13.0 mV in the table above) match the sign-off bench on that netlist (`signoff sim signoff/ldo_sky130.toml startup --schematic --corner tt --samples 0`: 18.31 us, 13.05 mV). The hold switch's current after the ramp was held against an operating point of the settled block (ngspice `op`, VIN at the corner's value, 0 A) on the sizes before the tables were rebuilt (commit bb1ed04): 4.7 fA at tt and 75 fA at ss_hot, against 5.0 fA and 79 fA, the largest over the run. After extraction, sign-off's start-up bench gives 20.50 / 22.97 / 19.11 us and 16.98 / 12.81 / 18.20 mV at tt / ss_hot / ff_cold (`signoff run signoff/ldo_sky130.toml` on the present sizes).

The 100 ns ramp lifted VBPC and NRDY above VREG while VBN rose, past the rating of the thin devices on those nets. MHC and the shorter MS2 now keep both within 20 mV of VREG (`doc/sky130/soa.md`).
