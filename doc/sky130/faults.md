# SKY130 regulator, planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project. It rebuilds what the patch touches and checks that the named item, which passes on the clean project, now fails. The patches begin with lines saying that they are deliberate test bugs.

| fault | patch | what it does | must fail | result |
|---|---|---|---|---|
| pmos_table | `pmos_table_for_nmos.patch` | the loop engine reads the PMOS table for every NMOS | `make agreement-check` | caught |
| cc_tenth | `cc_tenth.patch` | every MIM unit of CCN and CCP shrinks from 10.8 um to 3.42 um square | `spec:phase_margin` | caught: 1.1 deg at ff_cold and 10 uA |
| halved_pass | `halved_pass_device.patch` | MP keeps its 10 um fingers and loses half of them, 258 to 129, in the schematic and so in the layout | `spec:load_reg` | not caught: 2.40 mV at ss_hot against 5 mV |

The results come from `signoff run signoff/ldo_sky130.toml`, which runs each fault after the clean checks, on the sizes of commit 8b68492 (MP of 2590 um in 259 fingers). On the current sizes the pmos_table fault was checked again with `make agreement-check` alone, and 20 of the 36 figures fail.

The halved pass device is a listed miss (`ldo_sky130:faults:halved_pass` in `signoff/pending`), so sign-off ends OPEN rather than PASS. MP is sized to carry 4 mA x 1.3 at ss_hot with VG at 0.35 V (finding F2, `doc/sky130/sizing.md`), and half of it still carries 4 mA there with VG lower, at the cost of 2.4 mV of regulation. ss_hot is the only 1.5 V corner that the project holds. At the slow and cold crossing (ss, -20 C, 1.5 V) even the full MP can't carry 4 mA, so that crossing can't become a corner until the crossing study mends it. The design review forbids narrowing MP to catch the fault.

Each patch holds the sizes that it changes as the sizing wrote them. After `make size` changes MP or the compensation, the patch no longer applies and the fault check fails, and the patch must be made again from the new schematic.
