# SKY130 regulator, start-up

The regulator starts from a discharged state when VIN rises. The bias cell's start-up pull-up MS3 lifts NRDY as soon as VREG can turn it on, and NRDY turns on MS1, which pulls VBP down and starts the beta multiplier. Once the cell carries its current, MS2 pulls NRDY low again. While NRDY is high, the inverter MI1/MI2 holds RDY low, and the hold switch MH ties VG to VREG, so MP stays off. When NRDY falls, MH opens and the loop brings VOUT up from VREF.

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
| tt | 100 ns | 0 A | yes | 0.39 | 0.090 | 0.0 | 5.05e-06 | 11.99 | 13.1 |
| tt | 100 ns | 4 mA | yes | 0.39 | 0.000 | 0.0 | 6.33e-06 | 7.22 | 0.8 |
| tt | 10 us | 0 A | yes | 7.11 | 0.068 | 0.0 | 5.02e-06 | 18.29 | 13.0 |
| tt | 10 us | 4 mA | yes | 7.13 | 0.000 | 0.0 | 6.32e-06 | 15.07 | 0.2 |
| tt | 1 ms | 0 A | yes | 459.56 | 0.029 | 0.0 | 5.34e-06 | 583.12 | 8.2 |
| tt | 1 ms | 4 mA | yes | 459.61 | 0.000 | 0.0 | 6.4e-06 | 774.08 | 0.9 |
| ss_hot | 100 ns | 0 A | yes | 0.58 | 0.085 | 0.1 | 7.93e-05 | 12.59 | 11.5 |
| ss_hot | 100 ns | 4 mA | yes | 0.59 | 0.000 | 0.1 | 9.85e-05 | 9.11 | 0.2 |
| ss_hot | 10 us | 0 A | yes | 7.90 | 0.070 | 0.0 | 7.92e-05 | 19.53 | 11.7 |
| ss_hot | 10 us | 4 mA | yes | 7.92 | 0.000 | 0.0 | 9.85e-05 | 17.37 | -0.0 |
| ss_hot | 1 ms | 0 A | yes | 476.26 | 0.026 | 0.0 | 8.56e-05 | 684.35 | 12.0 |
| ss_hot | 1 ms | 4 mA | yes | 476.32 | 0.000 | 0.0 | 9.91e-05 | 882.61 | 1.1 |
| ff_cold | 100 ns | 0 A | yes | 0.27 | 0.094 | 0.0 | 3.89e-08 | 11.48 | 16.1 |
| ff_cold | 100 ns | 4 mA | yes | 0.27 | 0.000 | 0.0 | 4.95e-08 | 5.81 | 1.7 |
| ff_cold | 10 us | 0 A | yes | 6.54 | 0.067 | 0.0 | 3.83e-08 | 17.29 | 17.3 |
| ff_cold | 10 us | 4 mA | yes | 6.55 | 0.000 | 0.0 | 4.93e-08 | 13.21 | 0.9 |
| ff_cold | 1 ms | 0 A | yes | 458.97 | 0.031 | 0.0 | 3.95e-08 | 523.49 | 2.2 |
| ff_cold | 1 ms | 4 mA | yes | 459.01 | 0.000 | 0.0 | 5.05e-08 | 694.77 | 0.8 |
| ss_cold | 100 ns | 0 A | yes | 0.57 | 0.078 | 0.0 | 1.35e-09 | 10.70 | 19.7 |
| ss_cold | 100 ns | 4 mA | yes | 0.57 | 0.000 | 0.0 | 1.67e-09 | 6.07 | 1.1 |
| ss_cold | 10 us | 0 A | yes | 8.71 | 0.068 | 0.0 | 1.35e-09 | 17.87 | 16.0 |
| ss_cold | 10 us | 4 mA | yes | 8.72 | 0.000 | 0.0 | 1.67e-09 | 14.69 | 0.6 |
| ss_cold | 1 ms | 0 A | yes | 618.58 | 0.027 | 0.0 | 1.33e-09 | 688.15 | 6.3 |
| ss_cold | 1 ms | 4 mA | yes | 618.63 | 0.000 | 0.0 | 1.67e-09 | 982.00 | 0.7 |
| ss_hot_low | 100 ns | 0 A | yes | 0.58 | 0.080 | 0.1 | 7.75e-05 | 8.93 | 28.6 |
| ss_hot_low | 100 ns | 4 mA | yes | 0.58 | 0.000 | 0.1 | 9.86e-05 | 5.30 | 3.8 |
| ss_hot_low | 10 us | 0 A | yes | 7.91 | 0.066 | 0.0 | 7.98e-05 | 17.73 | 25.2 |
| ss_hot_low | 10 us | 4 mA | yes | 7.93 | 0.000 | 0.0 | 9.85e-05 | 13.55 | 1.6 |
| ss_hot_low | 1 ms | 0 A | yes | 476.26 | 0.025 | 0.0 | 8.56e-05 | 687.60 | 12.4 |
| ss_hot_low | 1 ms | 4 mA | yes | 476.32 | 0.000 | 0.0 | 9.9e-05 | 905.69 | 0.6 |
| ff_hot | 100 ns | 0 A | yes | 0.44 | 0.085 | 0.7 | 0.000779 | 17.96 | 0.0 |
| ff_hot | 100 ns | 4 mA | yes | 0.45 | 0.000 | 0.8 | 0.00106 | 22.51 | 0.0 |
| ff_hot | 10 us | 0 A | yes | 7.23 | 0.066 | 0.0 | 0.000777 | 25.91 | 0.0 |
| ff_hot | 10 us | 4 mA | yes | 7.24 | 0.000 | 0.0 | 0.00105 | 29.82 | 0.0 |
| ff_hot | 1 ms | 0 A | yes | 429.02 | 0.035 | 0.0 | 0.000916 | 630.20 | 2.5 |
| ff_hot | 1 ms | 4 mA | yes | 429.02 | 0.000 | 0.0 | 0.00107 | 797.05 | 1.9 |
| ff_hot_high | 100 ns | 0 A | yes | 0.30 | 0.105 | 5.0 | 0.000776 | 18.37 | 0.0 |
| ff_hot_high | 100 ns | 4 mA | yes | 0.31 | 0.000 | 5.9 | 0.00104 | 22.58 | 0.0 |
| ff_hot_high | 10 us | 0 A | yes | 5.93 | 0.068 | 0.0 | 0.000773 | 24.71 | 0.0 |
| ff_hot_high | 10 us | 4 mA | yes | 5.95 | 0.000 | 0.0 | 0.00104 | 28.53 | 0.0 |
| ff_hot_high | 1 ms | 0 A | yes | 346.22 | 0.038 | 0.0 | 0.000915 | 495.88 | 5.3 |
| ff_hot_high | 1 ms | 4 mA | yes | 346.27 | 0.000 | 0.0 | 0.00107 | 624.64 | 5.4 |
<!-- start-up table: end -->

The hold works at every corner, crossing and ramp. At the three corners MP carries at most 0.1 uA before the bias is ready, and VOUT is below 0.1 V when the hold opens. At the fast, hot crossings the 100 ns ramp lets MP carry 0.8 uA (ff_hot) and 5.9 uA (ff_hot_high) before ready, and VOUT reaches 0.105 V at ff_hot_high. Afterwards MH carries 1.1 pA at the most (ff_hot), so it draws no current. Start-up takes 5.3 us to 29.8 us after a 100 ns or 10 us ramp, within the 50 us of the stretch row, and the overshoot is at most 28.6 mV (ss_hot_low, 100 ns ramp, 0 A), within its 50 mV. At ff_hot and ff_hot_high VOUT settles about 50 mV low (the leak of the release booster into VG, `ldo_sky130:spec:vout_dc_crossings`), so it approaches its final value from below and shows no overshoot. With a 1 ms ramp VOUT follows VIN up, and the start-up time is set by the ramp.

![Worst case of the 100 ns ramp](startup_100ns.png)

![Worst case of the 10 us ramp](startup_10us.png)

![Worst case of the 1 ms ramp](startup_1ms.png)

At 0 A VG rings for about 10 us after the hold opens, and VOUT rises in steps. This is the low phase margin at no load (`godwit:stretch:phase_margin_no_load`), which the overshoot does not show because VOUT approaches 1.0 V from below.

## Checks of the study's figures

Sign-off does not re-simulate the study, so two of its kinds of figure were held against a second simulation of the same schematic netlist at tt. The start-up and overshoot of the 10 us ramp at 0 A (18.29 us, 13.0 mV in the table above) match the sign-off bench on that netlist (`signoff sim signoff/ldo_sky130.toml startup --schematic --corner tt --samples 0`: 18.31 us, 13.05 mV). The hold switch's current after the ramp was held against an operating point of the settled block (ngspice `op`, VIN at the corner's value, 0 A) on the sizes before the tables were rebuilt (commit bb1ed04): 4.7 fA at tt and 75 fA at ss_hot, against 5.0 fA and 79 fA, the largest over the run. After extraction, sign-off's start-up bench gives 20.50 / 22.97 / 19.11 us and 16.98 / 12.81 / 18.20 mV at tt / ss_hot / ff_cold (`signoff run signoff/ldo_sky130.toml` on the present sizes).

The 100 ns ramp also lifts VBPC and NRDY above VREG for about 0.1 us, which `make soa` reports against the rating of the thin devices on those nets (`godwit:soa:vin_ramp`, `doc/sky130/soa.md`).
