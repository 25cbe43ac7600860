# SKY130 regulator, operating points of the benches

The twelve benches in `benches/` drive the regulator from an ideal VIN, a 0.5 V reference and a current sink with 50 pF at VOUT, and print their figures as `name = value` lines that sign-off judges. Every figure comes from an operating point, or from a transient that starts at one. A point that ngspice reports as converged can still be false: with KLU on a C-extracted netlist, VFB once settled at -1.7 kV, where the kit's poly resistor model turns negative, and a bench printed plausible figures from that point. Each bench therefore voids its own run when a net of the block lies outside -0.1 V to VIN + 0.1 V where its figures come from.

## What each bench holds

| bench | points held in range | left out |
|---|---|---|
| dc | the operating point | |
| load | both points, at 0 and 4 mA | |
| line | the three points, at the corner's VIN, 1.5 V and 1.9 V | |
| loop, psrr, noise | the operating point from `op` | |
| step, unload, rest_step, restep, pulse_train | every time point, from the operating point at 0 s to the end | |
| startup | 0 s, and every time point once VIN has reached its final value | the VIN ramp |

The small-signal benches solve the point with `op`, hold it, and reset the circuit before each analysis. The reset makes ngspice solve the analysis's own point afresh, exactly as `op` did. Without it ngspice starts from the last solution, and the loop, supply and noise figures moved by up to 4 ppm.

The loop bench runs two analyses, one for each source of the Tian probe, and it resets before the second one as well. Until 787ff07 it reset only before the first, and the second started from the first one's solution. At ff_hot and 4 mA on the 10 um fingers, source stepping from there failed and ngspice fell back to its transient operating point, which sign-off noted for the bench (`.ci/run` on a clean clone at f7c0c94, pinned to two cores). That point was not settled: VOUT sat at 0.597 V against 0.999 V, the release booster's BZ at 0.881 V against 1.400 V and the lockout LK at 0.400 V against 0.013 V, so the second analysis ran about another point than the one held. The loop gain mixes both analyses, and with the reset the figures there moved from 77.27 dB and 91.884 deg to 77.22 dB and 91.882 deg (the run's deck with the reset added, run alone in ngspice).

Source stepping still lands on a false point now and then, and the check voids that run. In the sign-off of the 100 um fingers (`signoff run signoff/ldo_sky130.toml --only spec` at 2fb8f32) one of 80 mismatch runs of the psrr bench (ss_hot, sample 3) put VFB at -1606 V, and in the run at f7c0c94 one of 120 mismatch runs of the dc bench (ff_cold, sample 1) put VBP and NR outside the range. Dynamic gmin stepping found the right point in both, but run first on every bench of the 2fb8f32 sign-off it put VFB or VOUT outside the range in eight runs, so source stepping stays first. The void runs stand against `iq_mismatch` and `psrr_1k_mismatch`, which are open in `signoff/pending`.

The start-up bench leaves the ramp out because the block's nets follow VIN through its capacitances there. Over the 10 us ramp on the schematic at the seven corners, VFB dips to -0.27 V, and every net is back inside by 10.7 us, before the ramp ends at 11 us. Before the hold switch MHC was added, VBPC also rose to VIN + 0.23 V there (`doc/sky130/soa.md`). After the ramp the nets keep about 0.1 V inside the range, as they do at every time point of the step and release benches (schematic, seven corners).

## How a run is voided

The nets are listed once, in `benches/ldo_nets.inc`, as the schematics name them (`xdut.vfb`, `xdut.xamp.vcs`). On an extracted netlist sign-off renames `xdut.xamp.vcs` to `xdut.xamp_vcs`, so the same list serves both. A bench counts the nets that lie in range and defines the vector `sound` only when all of them do. Every figure is multiplied by `sound`, so on a false point ngspice computes none of them: the operating-point benches report errors, and the measures of the small-signal and transient benches fail along with the figures that rest on them. Sign-off voids a run on either. The log names each net that was outside:

```
xdut.vfb lies outside -0.1 V to VIN + 0.1 V
```

A net that ngspice can't find counts as outside, as does a NaN.

The list covers every net of the schematics, with VOUT probed as the benches' own node. VIN bounds the range, VREF and VSS are the benches' sources, and VSENSE meets VOUT in every bench. ngspice can select every node of a plot (`allv`), but it can't reduce that selection to one value, so the nets are named. On an extracted netlist, the joints between the pieces of a bent resistor (56 nets named `net_*`) are not probed, because their names follow the layout. The nets at both ends of each resistor are.

If you add a net to a schematic, add it to `benches/ldo_nets.inc` and to the stand-in nets in `tests/cases/standin_nets.spice`. `tests/test_benches.py` netlists the schematics with xschem and fails while the list and the schematics differ. It also forces one stand-in net 10 mV inside and outside each end of the range, and holds that each bench prints its figures unchanged inside and none outside.

## Figures with the check

The check changes no figure of a sound point. The runs below were made with `signoff sim signoff/ldo_sky130.toml BENCH --samples 0`, before the check (commit 0a4e06e) and with it, and every value that the benches printed agrees to all of its digits.

| runs | netlist | corners | values printed | identical |
|---|---|---|---|---|
| all nine benches | schematic | tt | 60 | 60 |
| dc, load | extracted | tt | 17 | 17 |
| all nine benches, every row's points | extracted | each row's corners (66 runs) | 300 | 300 |

No run was voided. The main figures at tt on the schematic:

| bench | figures |
|---|---|
| dc, 0 A | Iq 8.6598 uA, VOUT error -0.524 mV, VREG 1.6999 V, VG 1.0479 V |
| dc, 4 mA | Iq 8.6149 uA, VOUT error -0.825 mV, drop 41.69 mV, VG 0.5723 V |
| loop, 10 uA | gain 85.43 dB, crossover 195.7 kHz, phase margin 60.60 deg |
| psrr, 4 mA | -49.35 dB at 1 kHz, -9.60 dB at 100 kHz |
| load | load regulation 0.3015 mV |
| line | line regulation 0.2026 mV |
| step | droop 267.9 mV, settling 1.698 us, rise 123.9 mV |
| unload | overshoot 162.7 mV, recovery 9.763 us |
| startup | start-up 18.16 us, overshoot 13.92 mV |
| noise | 1181.5 nV/rtHz at 100 Hz, 322.6 nV/rtHz at 100 kHz |
