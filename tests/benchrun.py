"""Run a bench deck of the project on a stand-in circuit."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

from godwit import ROOT

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(Error|error:)|failed!|not found|Unknown", re.M)
INCLUDE = re.compile(r"""^(\.include\s+)["']?([^"'\s]+)["']?\s*$""", re.I)


class BenchError(Exception):
    """ngspice stopped, or printed an error."""


def run(bench, standin, params, vdd=1.7, seconds=60):
    """Return ({figure: value}, log) of benches/BENCH.sp on the stand-in netlist with the given .params."""
    deck_lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = [resolved(line) for line in deck_lines[1:] if line.strip().lower() != ".end"]
    text = "\n".join([f"* {bench} on a stand-in", f".param vdd={vdd}", f'.include "{standin}"', *body,
                      *(f".param {name}={value}" for name, value in params.items()), ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(text)
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=seconds, env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    log = done.stdout + done.stderr
    figures = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return figures, log


def resolved(line):
    """The deck's line, with a file that it includes named from benches/, since the deck runs elsewhere."""
    if match := INCLUDE.match(line.strip()):
        return f'{match[1]}"{ROOT / "benches" / match[2]}"'
    return line


def errors(log):
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def draw_layout(netlist, gds, script=ROOT / "layout" / "sky130" / "ldo.tcl", seconds=600):
    """Run the layout generator with Magic on a netlist, writing gds."""
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    env = dict(os.environ, LDO_NETLIST=str(netlist), LDO_GDS=str(gds))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], cwd=ROOT, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=seconds)
