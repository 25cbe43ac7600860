"""Plots of the device tables."""

import argparse
import sys
from pathlib import Path

import numpy as np

from godwit import ROOT, document, kits, lookup


def device_figure(table, path, corner="tt", temperature=37.0, vds=None):
    """gm/ID against ID/W, and gm/gds against gm/ID, for every length at VSB of 0."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    vds = vds or table.vds[np.argmin(np.abs(table.vds - 0.6))]
    corner_index = table.corners.index(corner)
    temperature_index = table.temperatures.tolist().index(temperature)
    vds_index = table.vds.tolist().index(vds)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=80)
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(table.lengths)))
    for length_index, length in enumerate(table.lengths):
        index = (corner_index, temperature_index, length_index, 0, vds_index)
        id_w = table.raw["id_w"][index]
        gm_id = table.raw["gm_id"][index]
        gds_id = table.raw["gds_id"][index]
        label = f"L = {length:g} um"
        left.semilogx(id_w * 1e6, gm_id, color=colours[length_index], label=label)
        right.semilogy(gm_id, gm_id / gds_id, color=colours[length_index], label=label)
    left.set_xlabel("ID/W (uA/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("gm/gds")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=6, loc="lower left")
    figure.suptitle(f"{table.meta['kit']} {table.device}, {corner}, {temperature:g} C, VDS = {vds:g} V, VSB = 0",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, format="png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m godwit.plots")
    parser.add_argument("--tables", default=str(lookup.TABLES))
    parser.add_argument("--out", default=str(ROOT / "doc" / "tables"))
    arguments = parser.parse_args(argv)

    # Read every table before drawing any plot
    outputs = {}
    try:
        for kit in kits.KITS.values():
            for name in kit.devices:
                table = lookup.load(kit.name, name, arguments.tables)
                path = Path(arguments.out) / f"{kit.name}_{name}.png"
                outputs[path] = lambda target, table=table: device_figure(table, target)
        written = document.publish(outputs)
    except (lookup.TableError, kits.KitError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        print(f"plots: no plot written under {arguments.out}", file=sys.stderr)
        return 1
    for path in written:
        print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
