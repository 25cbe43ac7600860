# Layout of the SKY130 regulator

The block is drawn by Magic from the sizes in `design/sky130/ldo.spice` (`make layout`, `layout/sky130/ldo.tcl`). Every device is a cell of the kit's own generators, and the generator places, wires and flattens them into `build/sky130/ldo.gds`. The block measures 328.71 um by 272.73 um as drawn, an aspect ratio of 1.21, and sign-off reads its area as 89685 um2 (`signoff run signoff/ldo_sky130.toml` in `.ci/run` on a clean clone at f3e9667). With M00 and MP in fingers of 10 um and two strings in each divider resistor it measured 270.15 um by 310.32 um and 83873 um2 (`.ci/run` on a clean clone at 72495d9). The fingers of 25 um cost little area; the four divider strings, cut into pieces of at most 66 um so that the extracted netlist keeps few resistor devices, made the top line of the block wider (`doc/sky130/sizing.md`, Finger width of the pass device and the limiter, and Choices in the budget).

![The whole block](layout.png)

From the bottom up, the rows hold:

| row | contents |
|---|---|
| power | M00 and MP in three rows of 25 um fingers each, with their metal 3 trunks for VIN, VREG and VOUT, and the MIM array of CR beside them. The floorplan gives M00 its own row count, so that its stack is as high as MP's when the two have fingers of different widths |
| amplifier | the sinks array with M3A and M3B, then the mirror array, M5A, the input pair and M5B, all inside one substrate ring |
| bias and hold | the bias cell, the hold devices and the two boosters, shelved to the width of the block. Every device on the release booster's BZ shares one line, so BZ needs no spine |
| top | the MIM arrays of CCN, CCP, CF and CD, and the resistor bank with the eight interleaved divider strings, four in each of R1 and R2, in pieces of at most 66 um |

Every net that joins rows runs on a metal 3 bus above its row and a metal 4 spine in the channel on the right. The ports and the probed nets (VSENSE, VREF, VSS, VG, VFB, VREG) carry their labels on the spines, and the nets of the matched groups carry theirs on their risers (FA, FB, VCS, VBN, DA, PA, PB).

## Matched groups

The three groups that set the offset of VOUT are drawn for a common centroid, with a dummy at the end of every row and inside guard rings.

![The amplifier rows inside their substrate ring](layout_amplifier.png)

| group | devices | drawn as | rows (D is a dummy) | rings |
|---|---|---|---|---|
| pair | M1A, M1B, pfet_01v8_lvt, 12 fingers of 4.95 um by 4 um each | one diffusion, in units of two fingers that share a drain, in the order ABBA ABBA ABBA | one row, `DAABBBBAAAABBBBAAAABBBBAAD` by finger | the cell's n-tap ring on VCS, the amplifier's substrate ring on VSS |
| sinks | M2A, M2B, nfet_01v8, 7 fingers of 2.65 um by 16 um each | single-finger cells whose guard rings overlap | `DABBADABBAD` over `DDBAADBBADD` | the merged p-tap rings of the cells and the amplifier's substrate ring, on VSS |
| mirror | M4A, M4B, pfet_01v8_lvt, 4 fingers of 4.65 um by 16 um each | single-finger cells whose guard rings overlap | `DABBAD` over `DBAABD` | the merged n-tap rings of the cells on VREG, the substrate ring on VSS |

A dummy has the length and finger width of its group, and its drain, source and gate sit on the group's body net (VCS, VSS or VREG), so it is off and adds no device to LVS.

The generator picks the rows from the finger count. An even count of two-finger units reads ABBA repeated. An odd count cannot be mirrored in one row, because a row that reads the same backwards holds an even number of each device. The sinks have seven fingers each, in a ratio of 7 to MB1, so they take two rows of four and three units. The row of three reads the same mirrored with A and B exchanged, about a dummy in its middle, and its own A and B centres coincide, so both rows centre each device on the same point in x and in y. A count that no two rows of this kind can place (one unit, or five units in the pair's one row) stops the generator with an error. For this reason the sizing rounds the pair up to a multiple of four fingers and the mirror to an even count (`godwit/size.py`).

## Layout check

`make layoutcheck` (`godwit layoutcheck build/sky130/ldo.gds`) reads the built GDS with the klayout module, extracts every gate finger with its nets from the drawn layers, and finds the fingers of each device of `layout/sky130/groups.toml` by the nets of that device in `design/sky130/ldo.spice`. Nets are matched by their labels. The check then requires, for every group:

| check | requirement |
|---|---|
| nets | every net of the group carries exactly one label, on exactly one net |
| centroid | the mean gate centre of the A fingers lies on that of the B fingers within 0.005 um in x and in y |
| rows | each row, from end dummy to end dummy, reads the same mirrored, or mirrored with A and B exchanged while its own A and B centres coincide, and its gate centres are mirrored within 0.005 um |
| dummies | the device beyond each end of every row, and every device inside a row that is neither A nor B, has the group's L and W within 0.005 um and a gate on its own diffusion or bulk net |
| substrate ring | a closed p-tap ring whose outer contour holds every finger and dummy of the group and touches none of them, with licons on it, on VSS through its own metal |
| well ring | for a PMOS group, a closed n-tap ring of the same kind on the group's bulk net |

It prints one line per check and group with its figure, ends with `layoutcheck: PASS` or `layoutcheck: FAIL (N misses)`, and exits 0, 1 on a miss, or 2 when the layout, netlist or groups file cannot be read. CI runs it on the layout that it has just built (`.ci/run`, step `layout check`).

This is the output on the committed layout (`make layoutcheck` at 72495d9, the same in `.ci/run` on a clean clone):

```
layoutcheck: 1773 gate fingers and 15 labelled nets extracted in 8.5 s
layoutcheck: extraction 0 warnings and errors: pass
layoutcheck: pair nets 6 labelled: pass
layoutcheck: pair centroid dx 0.000 um dy 0.000 um (A 12, B 12 fingers): pass
layoutcheck: pair row 1 at y 116.740 um DAABBBBAAAABBBBAAAABBBBAAD, mirror sums spread 0.000 um: pass
layoutcheck: pair dummies 2 of 2 row ends (L 4.000 um, W 4.950 um, gates tied off): pass
layoutcheck: pair substrate ring (p-tap) on VSS, 1608 contacts: pass
layoutcheck: pair well ring (n-tap) on VCS, 692 contacts: pass
layoutcheck: sinks nets 4 labelled: pass
layoutcheck: sinks centroid dx 0.000 um dy 0.000 um (A 7, B 7 fingers): pass
layoutcheck: sinks row 1 at y 98.375 um DABBADABBAD, mirror sums spread 0.000 um: pass
layoutcheck: sinks row 2 at y 102.595 um DBAADBBAD, mirror sums spread 0.000 um: pass
layoutcheck: sinks dummies 4 of 4 row ends (L 16.000 um, W 2.650 um, gates tied off): pass
layoutcheck: sinks substrate ring (p-tap) on VSS, 1857 contacts: pass
layoutcheck: mirror nets 5 labelled: pass
layoutcheck: mirror centroid dx 0.000 um dy 0.000 um (A 4, B 4 fingers): pass
layoutcheck: mirror row 1 at y 116.590 um DABBAD, mirror sums spread 0.000 um: pass
layoutcheck: mirror row 2 at y 122.900 um DBAABD, mirror sums spread 0.000 um: pass
layoutcheck: mirror dummies 4 of 4 row ends (L 16.000 um, W 4.650 um, gates tied off): pass
layoutcheck: mirror substrate ring (p-tap) on VSS, 1608 contacts: pass
layoutcheck: mirror well ring (n-tap) on VREG, 1106 contacts: pass
layoutcheck: PASS
```

The second sinks row prints as `DBAADBBAD`, because the check spells a row only out to the first device beyond each end of the group, and the outer dummies of that row are the second ones.

### Planted layouts

Each planted case is a patch in `tests/faults/` that the tests apply to a copy of `layout/`, draw with Magic and check (`tests/test_layoutcheck.py`). Every one fails:

| patch | what it draws | lines that miss |
|---|---|---|
| `pair_aabb.patch` | the pair as AABB, with the gate bar of M1A along the whole row | pair centroid (dx 51.480 um), pair row 1 |
| `dummy_left_out.patch` | the lower row of both arrays without its right-hand dummy | sinks and mirror rows and dummies, and the mirror's well ring, because the check takes M5A, the next device in that row, for its end and finds no n-tap ring around both |
| `ring_gap.patch` | a 1 um gap through the right side of the amplifier's substrate ring | pair and mirror substrate ring |

A truncated GDS (empty, 1000 bytes, and half the file) and a missing one exit 2. Small drawn layouts test each rule on its own, just past and just within the 0.005 um grid and in both orders where the check takes a worst (`tests/cases/layoutcheck/draw_cases.py`, which writes them at test time).

One figure was worked by hand from the drawn coordinates. The kit steps the pair's fingers at L + 0.29 um = 4.29 um. AABB puts the twelve M1A fingers at indices 1 to 12 and the twelve M1B fingers at 13 to 24, so the B centroid lies 12 x 4.29 um = 51.48 um to the right of the A one. The check reports dx 51.480 um, and the test holds the two within 0.005 um.

### What the check does not judge

- A row mirrored with A and B exchanged must centre its own devices, so a cross-coupled quad (AB over BA) misses the row rule although its centroid holds.
- Nets are matched by label, so a label on the wrong net misleads the check. LVS in sign-off holds the wiring.
- Threshold and oxide implants of a dummy are not compared with its group, and neither is the finger count with the schematic's nf.
- Rows must run along x with vertical gates, as the kit's generators draw them.
- Any warning of the extraction anywhere in the block counts as a miss.

## Opened divider fault

The fault `open_divider` of `signoff/ldo_sky130.toml` applies `tests/faults/open_divider.patch`, which leaves the strip ends of the upper divider strings XR1A to XR1D without their stubs to the VFB track, so the net between the divider strings is open in the layout while the schematic joins them. It is built with `make -B netlist layout`, and sign-off's LVS catches it. The last sign-off (signoff run signoff/ldo_sky130.toml in `.ci/run` on a clean clone at f3e9667) reported that the layout holds 8 poly resistors against 5 in the schematic (parallel ones counted as one) and 35 nets against 31, with VFB and the floating strip ends unmatched.

## Pictures

`make layout-picture` (`layout/sky130/picture.py`) draws `layout.png` and `layout_amplifier.png` with the klayout module from the built GDS, in the kit's layer colours. The amplifier picture is cut to the substrate ring around the amplifier rows. The committed pictures were drawn from the layout at f3e9667.
