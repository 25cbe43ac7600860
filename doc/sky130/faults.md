# SKY130 regulator, planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. It rebuilds what the patch touches and checks that the named item, which passes on the clean project, now fails. The patches begin with lines saying that they are deliberate test bugs.

| fault | patch | what it does | must fail | result |
|---|---|---|---|---|
| pmos_table | `pmos_table_for_nmos.patch` | the loop engine reads the PMOS table for every NMOS | `make agreement-check` | caught |
| halved_pass | `halved_pass_device.patch` | MP keeps its 24.95 um fingers and loses half of them, 306 to 153, in the schematic and so in the layout | `spec:load_reg_crossings` | not caught: 1.28 mV at most |
| halved_pass_psrr | `halved_pass_device.patch` | the same patch | `spec:psrr_1k_crossings` | caught |
| cc_tenth | `cc_tenth.patch` | every MIM unit of CCN and CCP shrinks from 10.8 um to 3.42 um square | `spec:phase_margin` | not caught: 49.2 deg at least from 10 uA |
| open_divider | `open_divider.patch` | the upper divider strings XR1A to XR1D lose their stubs to the VFB track in the layout generator | `lvs` | caught |

The results come from `signoff run signoff/ldo_sky130.toml` in `.ci/run` on a clean clone at f3e9667, which runs each fault after the clean checks, on the committed sizes (MP of 7634.7 um in 306 fingers). The figures of the uncaught faults on the schematic come from `signoff sim` runs of the patched netlist during design.

MP is sized to carry 4 mA x 1.3 with VG at the floor of the output branch at every corner and crossing, and the slow and cold crossing ss_cold sets it (finding F2, `doc/sky130/sizing.md`). Half of it carries 4 mA there with VG near 0.21 V, below that floor, where the loop gain has fallen by half but still holds load regulation within 1.28 mV (ff_hot) after extraction. PSRR at 1 kHz falls to -34.7 dB at ss_cold, and that row catches the fault (both from the same run). The design review forbids narrowing MP to catch the fault on load regulation, so `ldo_sky130:faults:halved_pass` stays in `signoff/pending`.

With a tenth of CCN and CCP, the feed-forward capacitor CF across R1 and the Miller capacitance of MP (about 1.6 pF from VG to VOUT) still hold the margin from 10 uA at 49.2 degrees after extraction (ss_hot, the same run), so the row is met and the fault is listed as `ldo_sky130:faults:cc_tenth`. On the schematic of the earlier sizes the margin at 0 A fell from 45 to 34 degrees, but a stretch row can't judge a fault.

Each patch holds the sizes that it changes as the sizing wrote them. After `make size` changes MP or the compensation, the patch no longer applies and the fault check fails, and the patch must be made again from the new schematic.

The layout check has planted cases of its own (the pair drawn AABB, a dummy left out, the substrate ring opened by a gap). The tests apply them to a copy of the layout generator, and `doc/sky130/layout.md` lists what each one misses.
