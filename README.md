# Godwit

Godwit sizes micropower regulators for implants and carries each design to extracted sign-off. The first design is the low-dropout regulator of the energy-harvesting paper, built on SKY130. It takes an unregulated input of 1.5 V to 1.9 V, drops it through a native NMOS limiter onto an inner rail, and regulates a 1.0 V output for loads of 0 to 4 mA with 50 pF. A folded-cascode amplifier with a sub-threshold PMOS input pair drives a thick-oxide PMOS pass device. Two capacitors from VOUT to the low-impedance nodes of the amplifier's output branch compensate the loop and speed the gate on load steps, a capacitively coupled booster pulls the gate up when the load is released, and a 2 uA minimum load keeps the loop stable at no load. The whole block draws 7.8 uA to 9.3 uA at no load at the three corners of the specification after extraction, and 12.0 uA at the slow, hot crossing with low passives, where the 10 uA row is not met yet (`signoff/pending`). `godwit size` sizes every device from a budget and the device tables (`doc/sky130/sizing.md`).

| port | function |
|---|---|
| VIN | unregulated input, 1.5 V to 1.9 V |
| VOUT | regulated output, 1.0 V, 0 to 4 mA |
| VSENSE | top of the feedback divider, tied to VOUT at the load |
| VREF | 0.5 V reference input |
| VSS | ground and substrate |

## Getting started

Build the netlist and the layout of the regulator on the default kit (sky130) and sign them off:

```
make signoff
```

Run the tests:

```
make test
```

Sweep the device tables of both kits, which the sizing engine reads, and draw their plots (`doc/tables.md` describes them):

```
make tables
make plots
```

Hold the loop equations of the sizing engine against ngspice on the agreement amplifier of both kits (`doc/agreement.md`):

```
make agreement
```

Size the regulator from `design/sky130/budget.toml`, write the sizes into the schematics and the report into `doc/sky130/sizing.md`, and draw it again:

```
make size
```

Ramp VIN in 100 ns, 10 us and 1 ms at both loads and every corner, and write the start-up table and plots into `doc/sky130/startup.md`:

```
make startup
```

Hold every thin-oxide device against its rating, settled and over the transients, and list the signal-path devices that leave saturation (`doc/sky130/soa.md`):

```
make soa
make headroom
```

The last line of the sign-off decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason.

## Tools

You need these on PATH, with the process kits under `$PDK_ROOT` (default `/opt/pdk`):

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification over corners and mismatch |
| xschem | schematics and the LVS netlist |
| Magic | layout generation |
| ngspice | the benches |
| netgen, KLayout | called by `signoff` |
| Python 3.11 with NumPy and pytest | the package and its tests (`pip install -e ".[test]"`) |
| matplotlib | the table plots only (`pip install -e ".[plot]"`) |

`.ci/run` installs the project, builds everything from source, runs the tests and the sign-off, and prints the open items.

## Layout of the repository

| folder | contents |
|---|---|
| `design/sky130/` | xschem schematics and symbols (`make netlist` writes `ldo.spice` here), and the sizing budget |
| `design/sg13g2/` | the SG13G2 agreement amplifier |
| `layout/sky130/` | the Magic layout generator |
| `benches/` | ngspice testbenches, each printing `name = value` lines |
| `signoff/` | sign-off configuration, the locked specification and the open items |
| `godwit/` | the Python package and its `godwit` command |
| `tables/` | device tables that `make tables` writes and the passive table that `make passives` writes, committed |
| `doc/` | notes on the design and the design review |
| `tests/` | pytest tests, their inputs in `tests/cases/` |
