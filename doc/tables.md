# Device tables

The sizing engine reads every transistor from a table rather than from a square law. Each table holds one device of one kit, swept in batch ngspice over VGS, VDS, VSB, L, process corner and temperature, so the 1 uA branches of the regulator are sized with the gm/ID and gds that the kit's model gives at their own bias. Weak, moderate and strong inversion come from the same table.

## Devices

The coefficients and file sizes below are those of the committed tables, from the `make tables` run named under Building the tables.

| kit | device | type | L (um), points | VGS (V) | VSB (V) | A_VT (mV um) | A_beta (% um) | file (kB) |
|---|---|---|---|---|---|---|---|---|
| sky130 | nfet_01v8 | n | 0.15 to 20, 16 | 0 to 1.8 | 0, 0.4, 0.8 | 5.18 | 0.12 | 1181 |
| sky130 | pfet_01v8 | p | 0.15 to 20, 16 | 0 to 1.8 | 0, 0.4, 0.8 | 8.78 | 0.24 | 1158 |
| sky130 | nfet_01v8_lvt | n | 0.15 to 20, 16 | 0 to 1.8 | 0, 0.4, 0.8 | 7.94 | 0.21 | 1188 |
| sky130 | pfet_01v8_lvt | p | 0.35 to 20, 13 | 0 to 1.8 | 0, 0.4, 0.8 | 15.85 | 1.71 | 1044 |
| sky130 | nfet_g5v0d10v5 | n | 0.5 to 20, 14 | 0 to 2.0 | 0, 0.4, 0.8 | 11.94 | 0.12 | 1015 |
| sky130 | pfet_g5v0d10v5 | p | 0.5 to 20, 14 | 0 to 2.0 | 0, 0.4, 0.8 | 17.99 | 0.52 | 995 |
| sky130 | nfet_03v3_nvt | n | 0.5 to 0.9, 5 | -0.8 to 2.0 | 0, 0.9, 1.8 | 12.32 | 0.77 | 443 |
| ihp-sg13g2 | sg13_lv_nmos | n | 0.13 to 4, 9 | 0 to 1.5 | 0, 0.4, 0.8 | 5.66 | 0.95 | 604 |
| ihp-sg13g2 | sg13_lv_pmos | p | 0.13 to 4, 9 | 0 to 1.5 | 0, 0.4, 0.8 | 3.19 | 0.77 | 657 |
| ihp-sg13g2 | sg13_hv_nmos | n | 0.45 to 4, 7 | 0 to 2.0 | 0, 0.4, 0.8 | 10.15 | 0.96 | 566 |
| ihp-sg13g2 | sg13_hv_pmos | p | 0.4 to 4, 7 | 0 to 2.0 | 0, 0.4, 0.8 | 6.52 | 0.84 | 552 |

Voltages are in the device's own sense, so a PMOS row means VSG, VSD and VBS. Every table covers the corners tt, ss and ff at -20, 37 and 85 C, VGS in steps of 25 mV, and seventeen VDS points. Twelve of them step by 25 mV from 0.025 V to 0.3 V, because the regulator's cascodes and sinks sit there and gds/ID and Cgd turn from triode to saturation within a few UT of their knee. The others are 0.4, 0.6 and 0.8 V, then 1.2 and 1.8 V for the 1.8 V devices, 1.1 and 1.5 V for the SG13G2 low-voltage devices, and 1.3 and 2.0 V for the thick devices. The device is one finger of W = 5 um, and every quantity is given per um of width.

The thick devices are swept to 2.0 V in VGS and VDS, which is above the highest VIN of both regulators (1.9 V) but below their ratings of 3.3 V and 5 V. At 25 mV steps their full ratings would need about 13.3 MB for all eleven tables (scaled from the file sizes above by the number of VGS points), over the 10 MB that `tables/` may take. The SG13G2 low-voltage devices are swept to 1.5 V, their rating in this project. The SKY130 lengths run to 20 um, the longest device of the regulator, and the native nfet_03v3_nvt stops at L = 0.9 um because the kit's model cards for it end at 0.908 um.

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

Each value is stored in float16 and rounded to fewer significant bits, so that LZMA packs the seventeen VDS points into the 10 MB that `tables/` may take. ID/W, gm/ID, gds/ID and Cgd/W keep nine bits (within 0.2 %), gdb/ID, gmb/gm and Cgg/W keep eight (within 0.4 %), and VTH keeps all eleven.

At the bottom of each VGS curve the drain current is set by junction and gate-induced leakage, and there gm/ID falls and gm can even turn negative. The table holds no ID/W, gm/ID, gds/ID, gdb/ID or gmb/gm below the highest VGS under the gm/ID peak at which gm/ID has fallen to half the peak, and a lookup there stops with an error. The peak itself need not lie at the edge of weak inversion. On nfet_g5v0d10v5 gm/ID rises from 18.7 /V in weak inversion to 20.3 /V at VGS = 0.7 V (tt, 37 C, L = 1 um, VDS = 0.4 V, by a direct ngspice sweep), and the regulator's thick cascodes run below that peak, so the cut is made at half the peak rather than at the peak.

## Building the tables

Run `make tables` to sweep every device of both kits. It runs one ngspice process per device and corner, each with one thread and in its own folder under `build/tables/`, with as many workers as the machine has cores, and it prints each run as it finishes. Each device also gets its mismatch runs (below). The run that made the committed tables (`godwit tables --jobs 4`, on an 8-core machine shared with other work) took 480 s and wrote 9.40 MB.

Run `make tables-check` to sweep one small slice of each kit again (the kit's first NMOS at tt and 37 C, one length, VSB = 0, five VDS points) and compare it with the committed table. The test suite runs the same check, so CI catches a table that no longer matches the kit or the sweep.

## Looking up a device

```python
from godwit import lookup

pair = lookup.load("sky130", "pfet_01v8_lvt")
point = pair.at("ss", 85.0, l=4.0, vds=0.3, vsb=0.0, gm_id=20.0)
print(point["vgs"], point["id_w"], point["gds_id"])
```

`at()` takes the corner, the temperature in C, L in um, VDS and VSB in V, and either VGS or gm/ID, and returns every quantity with VGS. Given gm/ID, the lookup solves for VGS on the branch of the curve above its peak. Between grid points the lookup fits a cubic through the four nearest points (fewer where the axis is shorter), in log L and log VDS, and in ln ID/W, ln gds/ID and ln(gdb/ID + 1e-7 /V).

The curves of the neighbouring grid points are blended at constant VGS - VTH rather than at constant VGS. Body bias, length, temperature and DIBL move a curve along VGS with its threshold, by about 100 mV from one VSB point to the next, and near the triode edge a blend at constant VGS missed Cgd/W by up to 17 % (pfet_01v8_lvt at VSB = 0.6 V, VDS = 0.11 V and moderate inversion, in the low-VDS check below run on the committed tables with a blend at constant VGS). Each curve is therefore read at its own VTH less the VTH interpolated at the point, further along VGS, before the curves are blended. Where that reading leaves the VGS range or meets the empty leakage region, the lookup blends at constant VGS. The SKY130 models are binned in length, and their quantities bend sharply at a bin edge, so on SKY130 the lookup interpolates in L only inside one bin. The bin edges are stored with each table, and a test compares them with the kit's model cards.

Nothing is extrapolated. These stop with an error that names the file or the value:

- a kit this machine does not have, or a device the kit does not have,
- a missing, empty or garbled table, or a table of another device,
- a corner, temperature, L, VDS, VSB, VGS or gm/ID outside the table.

## Accuracy

The test suite compares a lookup at a point off the grid in VGS, VDS, VSB and L with a direct ngspice run of the same device at tt and 37 C. The direct deck is written in the test, apart from the table code, and its capacitances come from its own AC run.

| device | VGS, VDS, VSB (V), L (um) | ID/W | gm/ID | gds/ID | gmb/gm | Cgg/W | Cgd/W |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 0.5625, 0.5, 0.2, 1.25 | +0.78% | -0.20% | +0.61% | +0.27% | -0.14% | -0.04% |
| pfet_01v8 | 0.9125, 0.5, 0.2, 1.25 | +1.03% | +0.01% | +0.29% | +0.46% | -0.11% | -0.08% |
| sg13_lv_nmos | 0.4125, 0.5, 0.2, 1.25 | +0.28% | -0.08% | -0.23% | +0.40% | -0.07% | -0.14% |
| sg13_lv_pmos | 0.4625, 0.5, 0.2, 1.25 | +0.52% | -0.20% | -0.08% | +0.35% | +0.09% | +0.03% |

The errors are held to 2%. These figures are from `python3 -m pytest tests/test_lookup.py -s` on the committed tables.

### Low VDS

The regulator's cascodes and sinks run with 50 mV to 0.3 V across them, near the triode edge, where gds/ID and Cgd/W change fastest. The test suite holds the lookup there against a second direct deck, written in the test like the first. `tests/cases/low_vds_points.toml` lists the rows, each a device at one corner, temperature, L and VSB with one VGS in weak and one in moderate inversion, and eight VDS points from 0.0625 V to 0.2875 V. Every point lies off the grid in VGS, VDS, VSB and L, and the temperatures are grid points. Each row is one ngspice run. It also sweeps VGS at VDS = 0.6 V, and the test checks that the first VGS lies in weak inversion (gm/ID at least 80 % of the sweep's largest) and the second in moderate inversion (30 % to 80 %).

Every quantity is held to 2 % of the direct value. Two of them can pass near zero, and are judged as follows:

- Cgd/W is judged against its own value, with no floor. At these points it never falls below the overlap capacitance, which is 0.02 fF/um at the least (pfet_01v8_lvt at L = 3.5 um, 0.4 % of Cgg/W), so the relative error stays well defined.
- gdb/ID is judged against 2 % of its value plus 1e-7 /V, the level below which the table stores it as zero. On SG13G2 it lies between -3e-8 /V and 4e-7 /V at these points, so there the 1e-7 /V term sets the bound. On SKY130 it runs from 1e-7 /V to 1.5e-3 /V, and the 2 % term dominates above 5e-6 /V.

The worst error of each quantity over both VGS and all eight VDS points of a device is given below. A device with two rows takes the worse of the two.

| device | rows (corner, C, L um, VSB V) | ID/W | gm/ID | gds/ID | gdb/ID | gmb/gm | Cgg/W | Cgd/W | VTH |
|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | ss 85 1.3 0.2, tt 37 16 0.6 | -1.08% | +0.39% | -1.28% | +1.17% | -0.51% | +0.67% | +0.66% | +0.07% |
| pfet_01v8 | tt 37 1.25 0.2 | +1.60% | -0.30% | -0.86% | -1.53% | +0.51% | +0.36% | +0.50% | -0.06% |
| pfet_01v8_lvt | tt 85 3.5 0.6 | -1.24% | +0.30% | -0.27% | +1.15% | -0.51% | -0.22% | -0.52% | +0.12% |
| sg13_lv_nmos | tt 37 1.25 0.2, ss 85 0.35 0.6 | -1.38% | -0.24% | +1.70% | -0.47% | +0.61% | -0.50% | -0.81% | -0.13% |
| sg13_lv_pmos | tt 37 1.25 0.2, ff -20 0.6 0.6 | +1.03% | +0.39% | -1.79% | +0.78% | +0.65% | +0.48% | -0.92% | -0.06% |

These figures are from `python3 -m pytest tests/test_lookup.py -k low_vds -s` on the committed tables. The same points looked up in the tables of ten VDS points (0.025, 0.05, 0.1, 0.2, 0.3 V and up), with a blend at constant VGS, were off by up to 2.94 % in ID/W, 2.71 % in gm/ID, 17.96 % in gds/ID, 5.59 % in gdb/ID, 0.63 % in gmb/gm, 2.88 % in Cgg/W, 27.88 % in Cgd/W and 0.13 % in VTH.

### Low VDS at -20 C

At -20 C UT falls to 21.8 mV, and the triode knee of gds/ID and Cgd/W becomes too narrow for the 25 mV grid on SG13G2. There the 2 % is not reached. The test runs three rows at -20 C (tt, L = 3.5 um, VSB = 0.2 V, same VDS points). It holds every row to 2 %, where the two SG13G2 rows fail and stand as a listed miss (`godwit:tables:low_vds` in `signoff/pending`), and it holds all three to 3 % in gds/ID and Cgd/W and 2 % in the rest, so that the best figures below cannot slip unseen.

| device | ID/W | gm/ID | gds/ID | gdb/ID | gmb/gm | Cgg/W | Cgd/W | VTH |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | +0.96% | -0.21% | -2.75% | +0.64% | +0.50% | +0.69% | +2.74% | -0.03% |
| sg13_lv_pmos | +1.20% | -0.22% | -2.63% | +0.06% | +0.54% | +0.59% | +2.11% | -0.06% |
| nfet_01v8 | +1.69% | -0.42% | +0.69% | -1.25% | +0.51% | +0.47% | +1.04% | -0.12% |

These come from the same pytest run. The three attempts below were made to close the gap. They were judged on a dense sweep outside the repository (VDS in 5 mV steps, tt, -20 C and 85 C, L from 0.13 um to 16 um, VSB of 0 and 0.4 V, values not rounded) of nfet_01v8, pfet_01v8, pfet_01v8_lvt, nfet_g5v0d10v5, sg13_lv_nmos and sg13_lv_pmos. Only the VDS axis was interpolated, and the figure is the worst error between 0.05 V and 0.3 V in weak and moderate inversion, the same classes as in the test, with ID/W above 1e-11 A/um.

| attempt | gds/ID at -20 C | gds/ID at 85 C | Cgd/W at -20 C | size of `tables/` |
|---|---|---|---|---|
| committed: 25 mV steps to 0.3 V, cubic in log VDS | 4.0% | 1.6% | 1.5% | 9.40 MB |
| 1. the same grid, cubic in linear VDS or in ln(exp(VDS / 40 mV) - 1) | 3.5% | 1.5% | 2.7%, 1.6% | 9.40 MB |
| 2. the same grid, with the ideal triode term 1/(UT (exp(VDS/UT) - 1)) taken out of gds/ID before the cubic and put back after | 3.3% | 1.9% | 1.5% | 9.40 MB |
| 3. 20 mV steps to 0.3 V (20 VDS points) | 2.0% | 0.8% | 0.8% | about 11.1 MB |

None of them reaches 2 % at -20 C within 10 MB. 15 mV steps (25 points) reach 0.9 % but would take about 13.8 MB. The sizes of attempt 3 and of the 15 mV grid are scaled from the committed tables by the number of VDS points. Where a figure of the sizing leans on gds/ID or Cgd/W of an SG13G2 device at -20 C and under 0.2 V, allow 3 %.

One axis at a time, by-hand runs on nfet_01v8 at tt (around VGS = 0.6 V, VDS = 0.6 V, VSB = 0.4 V, L = 1 um, 37 C) gave the errors below. The runs were made outside the repository while the grid was chosen, the last three after it grew to 20 um, and they are not part of the tests. They predate the 25 mV VDS steps, the rounded storage and the blend at constant VGS - VTH.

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

The largest gm/ID at each temperature is checked against the weak-inversion limit 1/(n UT) for every device. It must lie between 1/(2 UT) and 1/UT, and it does, with n from 1.03 (nfet_g5v0d10v5 at 85 C) to 1.40 (pfet_g5v0d10v5 at 85 C), taking n UT as the inverse of the largest gm/ID.

## Mismatch

Each table carries the Pelgrom coefficients of its device, from the kit's own mismatch models at tt and 37 C. A deck of 200 instances at each of two areas (W = L = 4 um and 8 um, and 4/0.9 and 16/0.9 um for the native device) runs with fixed seeds (`.option seed`, seeds 1 and 2). A_VT is the sigma of the threshold difference of a pair times sqrt(WL), fitted over both areas, and A_beta likewise for the relative current factor. VT is the model's threshold voltage, and beta is the scale that fits each instance's current in strong inversion once its VT shift is taken out.

The SKY130 models draw a threshold shift only, so their A_beta is the model's mobility response to that shift and is fully correlated with it. Treat it with A_VT, not as an independent term. The SG13G2 models draw the threshold, the mobility, W and L independently.

For every SG13G2 device the test suite holds A_VT against sqrt(2) times the single-device sigma of the kit's model file, and for nfet_01v8 and sg13_lv_nmos it extracts the coefficient again and holds it against the model file. A 40-pair run of nfet_01v8 at a third area (W = 5 um, L = 2 um, seed 101) gave a sigma of 1.430 mV against 1.637 mV predicted from the table's A_VT, a ratio of 0.874 (`pytest tests/test_tables.py -s`), inside the 90% bounds of 0.812 to 1.183 for a 40-sample sigma.

## Plots

`make plots` draws gm/ID against ID/W, and gm/gds against gm/ID, at tt, 37 C, VDS = 0.6 V and VSB = 0 for every length of every device, into `doc/tables/KIT_DEVICE.png`. The committed plots were drawn from the committed tables.
