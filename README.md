# Godwit

Godwit sizes micropower regulators for implants and carries each design to extracted sign-off. The first design is the low-dropout regulator of the energy-harvesting paper, built on SKY130. It takes an unregulated input of 1.5 V to 1.9 V, drops it through a native NMOS limiter onto an inner rail, and regulates a 1.0 V output for loads of 0 to 4 mA with 50 pF. A folded-cascode amplifier with a sub-threshold PMOS input pair drives a thick-oxide PMOS pass device. Two capacitors from VOUT to the low-impedance nodes of the amplifier's output branch compensate the loop and speed the gate on load steps, a capacitively coupled booster pulls the gate up and loads and discharges the output when the load is released, a second booster of the opposite sense pulls the gate down when the output dips and clamps the first one's input above VSS, and a capacitor across the upper divider resistor adds a zero that keeps the loop stable at no load. The whole block draws 6.7 uA to 7.8 uA at no load at the three corners of the specification after extraction, and 9.7 uA at the slow, hot crossing with low passives (`.ci/run` on a clean clone at 4ee6aa7). `godwit size` sizes every device from a budget and the device tables (`doc/sky130/sizing.md`).

| port | function |
|---|---|
| VIN | unregulated input, 1.5 V to 1.9 V |
| VOUT | regulated output, 1.0 V, 0 to 4 mA |
| VSENSE | top of the feedback divider, tied to VOUT at the load |
| VREF | 0.5 V reference input |
| VSS | ground and substrate |

## Getting started

On a fresh clone, install the package with its test and plot tools, build the netlist and the layout of the regulator from source, and sign them off:

```
make install signoff
```

Then run the tests, which build the netlists they read first:

```
make test
```

On two cores the sign-off takes about 48 minutes and the tests about 8 minutes, and the set-up takes as long as pip needs to fetch NumPy, pytest and matplotlib. The sign-off prints nothing while a stage runs. The table gives its stages and benches from `.ci/run` on a clean clone pinned to two cores of an 8-core machine while other simulations ran on the other cores: at f7c0c94 with M00 and MP in fingers of 10 um, at 4ee6aa7 with fingers of 25 um (`doc/sky130/sizing.md`, Finger width of the pass device and the limiter), and at ddc8518 with the load pulse train, which takes about 9 minutes a run there, at three corners. The run at f7c0c94 shared the machine with more simulations than the others, so part of its longer time is load. A bench line gives its runs and the span from its first deck to its last log, so the spans overlap. A dash is a stage whose time that run did not record.

| part | 10 um fingers, f7c0c94 | 25 um fingers, 4ee6aa7 | pulse train, ddc8518 |
|---|---|---|---|
| install, sizes, netlist, agreement, layout, layout check | - | 62 s | 63 s |
| tests | 325 s | 399 s | 468 s |
| sign-off: lock | 1 s | 2 s | 1 s |
| sign-off: extraction | 18 s | 22 s | 22 s |
| sign-off: LVS | 20 s | 26 s | 26 s |
| sign-off: DRC | 40 s | 47 s | 46 s |
| sign-off: spec | 3076 s | 1253 s | 2655 s |
| sign-off: faults | 386 s | 170 s | 226 s |
| sign-off, whole | 3462 s | 1424 s | 2881 s |
| `.ci/run`, whole | 3842 s | 1886 s | 3413 s |
| bench dc | 134 runs, 1566 s | 134 runs, 734 s | 134 runs, 877 s |
| bench line | 7 runs, 229 s | 7 runs, 91 s | 7 runs, 112 s |
| bench load | 7 runs, 214 s | 7 runs, 86 s | 7 runs, 104 s |
| bench loop | 31 runs, 3030 s | 31 runs, 1210 s | 31 runs, 2221 s |
| bench noise | 3 runs, 53 s | 3 runs, 14 s | 3 runs, 18 s |
| bench psrr | 87 runs, 2038 s | 87 runs, 830 s | 87 runs, 1050 s |
| bench pulse_train | | | 3 runs, 1123 s |
| bench rest_step | 7 runs, 609 s | 7 runs, 329 s | 7 runs, 375 s |
| bench restep | 7 runs, 756 s | 7 runs, 385 s | 7 runs, 445 s |
| bench startup | 3 runs, 133 s | 3 runs, 63 s | 3 runs, 95 s |
| bench step | 3 runs, 281 s | 3 runs, 103 s | 3 runs, 159 s |
| bench unload | 7 runs, 379 s | 7 runs, 154 s | 7 runs, 250 s |

The sign-off is not within the 12 minutes on two cores that leave room for the SG13G2 port, and with the pulse train `.ci/run` takes 57 of its 60 minutes there. CI now runs the train at 0.4 us at each level in place of 1 us, and in the sweep of its timings at aef659f each such run took 320 s to 337 s against 418 s to 538 s for the train of 1 us at tt, ss_hot and ff_cold (eight cores, `doc/sky130/transient.md`, Trains at other timings); the two-core time was not measured again. The latch-up rules bound the finger at 27 um, so the extracted block keeps 948 devices, and the 200 mismatch runs that the locked rows added to the dc and psrr benches take most of the spec stage.

Sign-off extracts the capacitance of the wiring only. With its resistance as well (`parasitics = "rc"` on the cell, `.ci/run` at c9a7c4c with that one line added), extraction took 148 s against 36 s on two cores, a dc run 72 s to 335 s against about 5 s, and a loop run 284 s to 533 s against about 10 s, so the whole sign-off would take many hours, and it was stopped after the tests and the first runs. CI keeps C extraction. On those runs and on `signoff sim` runs of the load, line and dc benches at tt, the figures at tt moved by little: Iq by 0.004 uA, the phase margin at 10 uA by 0.003 degrees, load regulation by 0.5 uV and line regulation by 0.4 uV, while the wiring took 0.7 mV off VREG and 1.3 mV off VG at 4 mA.

The last line of the sign-off decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason, and today the regulator ends `SIGNOFF OPEN`: Iq over mismatch at ss_hot_low and the step from rest at the crossings miss their rows, a train of load pulses misses its dip or recovery row at some corner at every timing swept, and with 0.8 us or less at each level it pumps VOUT up towards VIN (`doc/sky130/transient.md`, Trains at other timings), and the halved pass device on load regulation and the cut compensation are not caught. The step after a release passes sign-off on its bench's 10 ns step but misses 400 mV at the crossings at a 1 ns step (`doc/sky130/transient.md`, Load pulse train), and stands in `signoff/pending` under the project's key. The results are written under `build/signoff/ldo_sky130/`:

| file | contents |
|---|---|
| `report.json` | the verdict, every check with its items, and every figure |
| `spec/table.md` | the specification table with the figure of every row |
| `spec/values.csv` | every figure of every run, by row, corner and load |
| `spec/BENCH/CORNER/run.log` | the deck and log of each bench run |

## Commands

| command | what it does | time on two cores |
|---|---|---|
| `make install` | installs the package with pip, with pytest and matplotlib | 7 s when the packages are cached |
| `make netlist` | netlists the schematics with xschem into `design/sky130/ldo.spice` | 1 s |
| `make layout` | draws the layout with Magic into `build/sky130/ldo.gds` | 4 s |
| `make layoutcheck` | checks the pair, the sinks and the mirror of the built layout for a common centroid, dummies and guard rings (`godwit layoutcheck`, `doc/sky130/layout.md`) | 8 s |
| `make layout-picture` | draws the block and its amplifier rows from the built layout into `doc/sky130/` | |
| `make signoff` | netlist, layout and `signoff run signoff/ldo_sky130.toml` | 48 min |
| `make test` | netlists and layout, then the pytest suite | 8 min |
| `make size` | sizes the regulator from `design/sky130/budget.toml`, writes the sizes into the schematics and the report into `doc/sky130/sizing.md`, then netlists and draws it (`godwit size --write --report`) | |
| `make size-check` | sizes again and fails unless the schematics hold the sizes (`godwit size --check`) | 25 s |
| `make tables` | sweeps the device tables of both kits into `tables/` (`godwit tables`, `doc/tables.md`) | 8 min on four cores |
| `make tables-check` | sweeps one slice of each kit again and compares it with `tables/` | 6 s |
| `make plots` | draws the table plots into `doc/tables/` | 7 s |
| `make passives` | measures the resistor strips and the MIM unit at every corner into `tables/sky130/passives.json` | 1 s |
| `make agreement` | holds the loop equations against ngspice on the agreement amplifier of both kits and writes `doc/agreement.md` | 20 s |
| `make agreement-check` | the same, writing nothing | 20 s |
| `make startup` | ramps VIN in 100 ns, 10 us and 1 ms at both loads, every corner and crossing, into `doc/sky130/startup.md` | 2 min 10 s |
| `make crossings` | runs every bench but the mismatch samples, start-up and the step after a release once at each of the four crossings on the extracted block and writes the crossing study into `doc/sky130/crossings.md`, which says why those two are left out (`python -m godwit.crossings --write`) | 42 min on eight cores with nothing else running, at 10507bd |
| `make soa` | holds every thin-oxide device against its rating and every junction against 0.3 V of forward bias, in the states that `doc/sky130/soa.md` lists (`godwit soa`, `doc/sky130/soa.md`) | 60 s |
| `make headroom` | lists the signal-path devices that leave saturation at every corner and crossing (`godwit headroom`) | 4 s |
| `make kit`, `make kits` | check that the folder of `PDK` (or of both kits) is under `PDK_ROOT`, which every target that runs xschem, Magic or a sweep does first | |
| `make clean` | removes `build/` and the netlists | |

The times were taken one target after another, each pinned to two cores of an 8-core machine. `make size` was not timed and is `make size-check` plus the netlist and the layout, and `make tables` is the run that made the committed tables (`doc/tables.md`). The times of the sign-off, its stages, the tests and the layout check come from that `.ci/run`.

`godwit` has the subcommands `tables`, `size`, `soa`, `headroom` and `layoutcheck`, and `godwit COMMAND --help` lists their options. The make targets call them and the modules `godwit.agreement`, `godwit.startup`, `godwit.crossings`, `godwit.plots` and `godwit.passives`.

## Tools

You need these on PATH, with the process kits under `$PDK_ROOT` (default `/opt/pdk`):

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification over corners and mismatch |
| xschem | schematics and the LVS netlist |
| Magic | layout generation |
| ngspice | the benches |
| netgen, KLayout | called by `signoff` |
| Python 3.11 with NumPy, pytest and matplotlib | the package, its tests, and the plots of the tables and the start-up study (`make install`) |
| the klayout Python module | the layout check and the pictures of the layout |

`.ci/run` installs the project, builds everything from source, runs the tests and the sign-off, and prints the open items.

## Layout of the repository

| folder | contents |
|---|---|
| `design/sky130/` | xschem schematics and symbols (`make netlist` writes `ldo.spice` here), and the sizing budget |
| `design/sg13g2/` | the SG13G2 agreement amplifier |
| `layout/sky130/` | the Magic layout generator, the matched groups that the layout check reads, and the script that draws the pictures |
| `benches/` | ngspice testbenches, each printing `name = value` lines |
| `signoff/` | sign-off configuration, the locked specification and the open items |
| `godwit/` | the Python package and its `godwit` command |
| `tables/` | device tables that `make tables` writes and the passive table that `make passives` writes, committed |
| `doc/` | notes on the design and the design review |
| `tests/` | pytest tests, their inputs in `tests/cases/` |
