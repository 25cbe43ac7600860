# Device tables

The sizing engine reads every transistor from a table rather than from a square law. Each table holds one device of one kit, swept in batch ngspice over VGS, VDS, VSB, L, process corner and temperature, so the 1 uA branches of the regulator are sized with the gm/ID and gds that the kit's model gives at their own bias. Weak, moderate and strong inversion come from the same table.

## Devices

The coefficients and file sizes below are those of the committed tables, from the `make tables` run named under Building the tables.

| kit | device | type | L (um), points | VGS (V) | VSB (V) | A_VT (mV um) | A_beta (% um) | file (kB) |
|---|---|---|---|---|---|---|---|---|
| sky130 | nfet_01v8 | n | 0.15 to 20, 16 | 0 to 1.8 | 0, 0.4, 0.8 | 5.18 | 0.12 | 1104 |
| sky130 | pfet_01v8 | p | 0.15 to 20, 16 | 0 to 1.8 | 0, 0.4, 0.8 | 8.78 | 0.24 | 1077 |
| sky130 | nfet_01v8_lvt | n | 0.15 to 20, 16 | 0 to 1.8 | 0, 0.4, 0.8 | 7.94 | 0.21 | 1106 |
| sky130 | pfet_01v8_lvt | p | 0.35 to 20, 13 | 0 to 1.8 | 0, 0.4, 0.8 | 15.85 | 1.71 | 965 |
| sky130 | nfet_g5v0d10v5 | n | 0.5 to 20, 14 | 0 to 2.0 | 0, 0.4, 0.8 | 11.94 | 0.12 | 953 |
| sky130 | pfet_g5v0d10v5 | p | 0.5 to 20, 14 | 0 to 2.0 | 0, 0.4, 0.8 | 17.99 | 0.52 | 935 |
| sky130 | nfet_03v3_nvt | n | 0.5 to 0.9, 5 | -0.8 to 2.0 | 0, 0.9, 1.8 | 12.32 | 0.77 | 412 |
| ihp-sg13g2 | sg13_lv_nmos | n | 0.13 to 4, 9 | 0 to 1.5 | 0, 0.4, 0.8 | 5.66 | 0.95 | 558 |
| ihp-sg13g2 | sg13_lv_pmos | p | 0.13 to 4, 9 | 0 to 1.5 | 0, 0.4, 0.8 | 3.19 | 0.77 | 609 |
| ihp-sg13g2 | sg13_hv_nmos | n | 0.45 to 4, 7 | 0 to 2.0 | 0, 0.4, 0.8 | 10.15 | 0.96 | 524 |
| ihp-sg13g2 | sg13_hv_pmos | p | 0.4 to 4, 7 | 0 to 2.0 | 0, 0.4, 0.8 | 6.52 | 0.84 | 508 |

Voltages are in the device's own sense, so a PMOS row means VSG, VSD and VBS. Every table covers the corners tt, ss and ff at -20, 37 and 85 C, VGS in steps of 25 mV, and ten VDS points, five of them at or below 0.3 V (0.025, 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, then 1.2 and 1.8 for the 1.8 V devices, 1.1 and 1.5 for the SG13G2 low-voltage devices, 1.3 and 2.0 for the thick devices). The device is one finger of W = 5 um, and every quantity is given per um of width.

The thick devices are swept to 2.0 V in VGS and VDS, which is above the highest VIN of both regulators (1.9 V) but below their ratings of 3.3 V and 5 V. At 25 mV steps their full ratings would need about 11.7 MB for all eleven tables (scaled from the file sizes above by the number of VGS points), over the 10 MB that `tables/` may take. The SG13G2 low-voltage devices are swept to 1.5 V, their rating in this project. The SKY130 lengths run to 20 um, the longest device of the regulator, and the native nfet_03v3_nvt stops at L = 0.9 um because the kit's model cards for it end at 0.908 um.

## Quantities

| name | unit | how it is measured |
|---|---|---|
| `id_w` | A/um | drain current of the operating point over W |
| `gm_id` | 1/V | gm over ID |
| `gds_id` | 1/V | gds over ID |
| `gdb_id` | 1/V | drain-to-body conductance over ID, the real part of the body current of the AC run with the drain driven |
| `gmb_gm` | 1 | gmb over gm |
| `cgg_w` | fF/um | gate current of a 1 MHz AC run with the gate driven, over omega and W |
| `cgd_w` | fF/um | gate current of a 1 MHz AC run with the drain driven, over minus omega and W |
| `vth` | V | the model's threshold voltage at the point |

The capacitances come from AC runs rather than from the operating point, because the two kits' models report the overlap capacitance apart from the intrinsic part, and in different ways. Cgd can dip slightly below zero in saturation, as it does at L = 0.15 um on the SKY130 PMOS, and the table keeps the model's value.

The drain-to-body conductance comes from impact ionisation and the drain junction. It bypasses a cascode, so it sets the output resistance of a cascode where it exceeds gds divided by the cascode's gain, as it does on the SKY130 PMOS with 1 V across it. Values under about 1e-7 /V are stored as zero.

At the bottom of each VGS curve the drain current is set by junction and gate-induced leakage, and there gm/ID falls and gm can even turn negative. The table holds no ID/W, gm/ID, gds/ID, gdb/ID or gmb/gm below the highest VGS under the gm/ID peak at which gm/ID has fallen to half the peak, and a lookup there stops with an error. The peak itself need not lie at the edge of weak inversion. On nfet_g5v0d10v5 gm/ID rises from 18.7 /V in weak inversion to 20.3 /V at VGS = 0.7 V (tt, 37 C, L = 1 um, VDS = 0.4 V, by a direct ngspice sweep), and the regulator's thick cascodes run below that peak, so the cut is made at half the peak rather than at the peak.

## Building the tables

Run `make tables` to sweep every device of both kits. It runs one ngspice process per device and corner, each with one thread and in its own folder under `build/tables/`, with as many workers as the machine has cores, and it prints each run as it finishes. Each device also gets its mismatch runs (below). The run that made the committed tables (`godwit tables --jobs 7`, on an 8-core machine) took 171 s and wrote 8.75 MB.

Run `make tables-check` to sweep one small slice of each kit again (the kit's first NMOS at tt and 37 C, one length, VSB = 0, three VDS points) and compare it with the committed table. The test suite runs the same check, so CI catches a table that no longer matches the kit or the sweep.

## Looking up a device

```python
from godwit import lookup

pair = lookup.load("sky130", "pfet_01v8_lvt")
point = pair.at("ss", 85.0, l=4.0, vds=0.3, vsb=0.0, gm_id=20.0)
print(point["vgs"], point["id_w"], point["gds_id"])
```

`at()` takes the corner, the temperature in C, L in um, VDS and VSB in V, and either VGS or gm/ID, and returns every quantity with VGS. Given gm/ID, the lookup solves for VGS on the branch of the curve above its peak. Between grid points the lookup fits a cubic through the four nearest points (fewer where the axis is shorter), in log L and log VDS, and in ln ID/W, ln gds/ID and ln(gdb/ID + 1e-7 /V). The SKY130 models are binned in length, and their quantities bend sharply at a bin edge, so on SKY130 the lookup interpolates in L only inside one bin. The bin edges are stored with each table, and a test compares them with the kit's model cards.

Nothing is extrapolated. These stop with an error that names the file or the value:

- a kit this machine does not have, or a device the kit does not have,
- a missing, empty or garbled table, or a table of another device,
- a corner, temperature, L, VDS, VSB, VGS or gm/ID outside the table.

## Accuracy

The test suite compares a lookup at a point off the grid in VGS, VDS, VSB and L with a direct ngspice run of the same device at tt and 37 C. The direct deck is written in the test, apart from the table code, and its capacitances come from its own AC run.

| device | VGS, VDS, VSB (V), L (um) | ID/W | gm/ID | gds/ID | gmb/gm | Cgg/W | Cgd/W |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.5625, 0.5, 0.2, 1.25 | -0.27% | -0.42% | -0.62% | +0.22% | -0.52% | -0.12% |
| pfet_01v8 | 0.9125, 0.5, 0.2, 1.25 | +1.79% | -0.21% | +0.03% | +0.33% | -0.29% | -0.05% |
| sg13_lv_nmos | 0.4125, 0.5, 0.2, 1.25 | +0.14% | -0.04% | -0.10% | +0.36% | -0.01% | -0.12% |
| sg13_lv_pmos | 0.4625, 0.5, 0.2, 1.25 | +0.55% | +0.34% | +1.09% | +0.45% | -0.04% | -0.02% |

The errors are held to 2%. These figures are from `pytest tests/test_lookup.py -s` on the committed tables.

One axis at a time, by-hand runs on nfet_01v8 at tt (around VGS = 0.6 V, VDS = 0.6 V, VSB = 0.4 V, L = 1 um, 37 C) gave the errors below. The runs were made outside the repository while the grid was chosen, the last three after it grew to 20 um, and they are not part of the tests.

| off-grid value | ID | gm/ID | gds/ID |
|---|---|---|---|
| VGS = 0.6125 V | -0.01% | +0.04% | 0.00% |
| VDS = 0.45 V | 0.00% | -0.01% | -0.04% |
| VSB = 0.2 V | -0.43% | -0.84% | -0.66% |
| VSB = 0.6 V | +0.07% | +0.36% | +1.02% |
| L = 0.3 um | -2.40% | -0.06% | -0.01% |
| L = 0.42 um | +2.33% | +0.02% | +0.16% |
| L = 0.85 um | +0.78% | +0.01% | +6.50% |
| L = 1.3 um | -0.20% | +0.01% | +0.51% |
| L = 2.5 um | -0.18% | -0.01% | -0.05% |
| 0 C | -1.61% | +0.43% | -0.13% |
| 60 C | +0.91% | -0.28% | +0.11% |
| L = 6.5 um (VGS 0.55 V, VDS 0.8 V, VSB 0) | +0.03% | -0.03% | -0.03% |
| L = 10 um (VGS 0.7 V, VDS 0.5 V, VSB 0) | +0.01% | +0.04% | -0.77% |
| L = 16 um (VGS 0.6 V, VDS 0.3 V, VSB 0) | +0.02% | +0.02% | -0.03% |

Note that gds/ID between 0.7 um and 1 um, and ID inside the 0.25 um to 0.5 um bin, are the weak spots on SKY130. Where a figure of the sizing leans on them, pick a length on the grid.

The largest gm/ID at each temperature is checked against the weak-inversion limit 1/(n UT) for every device. It must lie between 1/(2 UT) and 1/UT, and it does, with n from 1.03 (nfet_g5v0d10v5 at 85 C) to 1.40 (pfet_g5v0d10v5 at -20 C), taking n UT as the inverse of the largest gm/ID.

## Mismatch

Each table carries the Pelgrom coefficients of its device, from the kit's own mismatch models at tt and 37 C. A deck of 200 instances at each of two areas (W = L = 4 um and 8 um, and 4/0.9 and 16/0.9 um for the native device) runs with fixed seeds (`.option seed`, seeds 1 and 2). A_VT is the sigma of the threshold difference of a pair times sqrt(WL), fitted over both areas, and A_beta likewise for the relative current factor. VT is the model's threshold voltage, and beta is the scale that fits each instance's current in strong inversion once its VT shift is taken out.

The SKY130 models draw a threshold shift only, so their A_beta is the model's mobility response to that shift and is fully correlated with it. Treat it with A_VT, not as an independent term. The SG13G2 models draw the threshold, the mobility, W and L independently.

For every SG13G2 device the test suite holds A_VT against sqrt(2) times the single-device sigma of the kit's model file, and for nfet_01v8 and sg13_lv_nmos it extracts the coefficient again and holds it against the model file. A 40-pair run of nfet_01v8 at a third area (W = 5 um, L = 2 um, seed 101) gave a sigma of 1.430 mV against 1.637 mV predicted from the table's A_VT, a ratio of 0.874 (`pytest tests/test_tables.py -s`), inside the 90% bounds of 0.812 to 1.183 for a 40-sample sigma.

## Plots

`make plots` draws gm/ID against ID/W, and gm/gds against gm/ID, at tt, 37 C, VDS = 0.6 V and VSB = 0 for every length of every device, into `doc/tables/KIT_DEVICE.png`. The committed plots were drawn from the committed tables.
