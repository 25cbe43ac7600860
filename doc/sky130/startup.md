# SKY130 regulator, start-up

The regulator starts from a discharged state when VIN rises. The bias cell's start-up pull-up MS3 lifts NRDY as soon as VREG can turn it on, and NRDY turns on MS1, which pulls VBP down and starts the beta multiplier. Once the cell carries its current, MS2 pulls NRDY low again. While NRDY is high, the inverter MI1/MI2 holds RDY low, and the hold switch MH ties VG to VREG, so MP stays off. When NRDY falls, MH opens and the loop brings VOUT up from VREF.

Sign-off runs `benches/startup.sp`: a 10 us VIN ramp from 0 V at 0 A, printing `startup_us` (from the start of the ramp until VOUT stays within 1% of its final value) and `overshoot_mv` (the peak above the final value). A run that is still outside the band 5 us before the end of its 100 us window, or still moving by more than 0.2% over the last 5 us, prints no figure.

## Study of the ramps

Run `make startup` to ramp VIN in 100 ns, 10 us and 1 ms, at 0 A and at 4 mA, at the three locked corners, on the schematic netlist. It writes the table below and a plot of the worst case of each ramp (the largest overshoot), and takes about half a minute on five cores.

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
| tt | 100 ns | 0 A | yes | 0.38 | 0.090 | 0.0 | 5.03e-06 | 11.83 | 13.9 |
| tt | 100 ns | 4 mA | yes | 0.39 | 0.000 | 0.0 | 6.32e-06 | 7.09 | 1.1 |
| tt | 10 us | 0 A | yes | 7.12 | 0.069 | 0.0 | 5.02e-06 | 18.19 | 13.8 |
| tt | 10 us | 4 mA | yes | 7.13 | 0.000 | 0.0 | 6.31e-06 | 14.93 | 0.4 |
| tt | 1 ms | 0 A | yes | 459.56 | 0.029 | 0.0 | 5.35e-06 | 583.11 | 8.0 |
| tt | 1 ms | 4 mA | yes | 459.61 | 0.000 | 0.0 | 6.4e-06 | 774.67 | 0.9 |
| ss_hot | 100 ns | 0 A | yes | 0.57 | 0.085 | 0.1 | 7.93e-05 | 12.45 | 12.6 |
| ss_hot | 100 ns | 4 mA | yes | 0.58 | 0.000 | 0.1 | 9.85e-05 | 8.95 | 0.3 |
| ss_hot | 10 us | 0 A | yes | 7.90 | 0.070 | 0.0 | 7.92e-05 | 19.47 | 12.5 |
| ss_hot | 10 us | 4 mA | yes | 7.92 | 0.000 | 0.0 | 9.85e-05 | 17.19 | 0.0 |
| ss_hot | 1 ms | 0 A | yes | 476.26 | 0.027 | 0.0 | 8.57e-05 | 683.87 | 11.7 |
| ss_hot | 1 ms | 4 mA | yes | 476.32 | 0.000 | 0.0 | 9.91e-05 | 883.31 | 1.1 |
| ff_cold | 100 ns | 0 A | yes | 0.27 | 0.094 | 0.0 | 3.84e-08 | 11.34 | 16.6 |
| ff_cold | 100 ns | 4 mA | yes | 0.27 | 0.000 | 0.0 | 4.96e-08 | 5.70 | 2.1 |
| ff_cold | 10 us | 0 A | yes | 6.54 | 0.067 | 0.0 | 3.83e-08 | 17.19 | 18.3 |
| ff_cold | 10 us | 4 mA | yes | 6.54 | 0.000 | 0.0 | 4.93e-08 | 13.11 | 1.2 |
| ff_cold | 1 ms | 0 A | yes | 458.96 | 0.032 | 0.0 | 3.95e-08 | 523.43 | 2.0 |
| ff_cold | 1 ms | 4 mA | yes | 459.01 | 0.000 | 0.0 | 5.05e-08 | 695.20 | 0.8 |
<!-- start-up table: end -->

The hold works at every corner and ramp. Before the bias is ready MP carries at most 0.1 uA, and VOUT is below 0.1 V when the hold opens. Afterwards MH carries 0.1 pA at the most (ss_hot), so it draws no current. Start-up takes 5.7 us to 19.5 us after a 100 ns or 10 us ramp, within the 50 us of the stretch row, and the overshoot is at most 18.3 mV (ff_cold, 10 us ramp, 0 A), within its 50 mV. With a 1 ms ramp VOUT follows VIN up, and the start-up time is set by the ramp.

![Worst case of the 100 ns ramp](startup_100ns.png)

![Worst case of the 10 us ramp](startup_10us.png)

![Worst case of the 1 ms ramp](startup_1ms.png)

At 0 A VG rings for about 10 us after the hold opens, and VOUT rises in steps. This is the low phase margin at no load (`godwit:stretch:phase_margin_no_load`), which the overshoot does not show because VOUT approaches 1.0 V from below.

## Checks of the study's figures

Sign-off does not re-simulate the study, so two of its kinds of figure were held against a second simulation of the same schematic netlist at tt. The start-up and overshoot of the 10 us ramp at 0 A (18.19 us, 13.8 mV) match `benches/startup.sp` run by hand on that netlist (18.2 us, 13.9 mV). The hold switch's current after the ramp matches an operating point of the settled block (ngspice `op`, VIN at the corner's value, 0 A): 4.7 fA at tt and 75 fA at ss_hot, against 5.0 fA and 79 fA, the largest over the run. After extraction, sign-off's start-up bench gives 20.3 / 22.8 / 18.9 us and 18.1 / 13.8 / 18.6 mV at tt / ss_hot / ff_cold (`signoff run signoff/ldo_sky130.toml`).

The 100 ns ramp also lifts VBPC and NRDY above VREG for about 0.1 us, which `make soa` reports against the rating of the thin devices on those nets (`godwit:soa:vin_ramp`, `doc/sky130/soa.md`).
