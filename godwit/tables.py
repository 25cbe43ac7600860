"""Device tables from batch ngspice sweeps."""

import json
import lzma
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field

import numpy as np

from godwit import document, kits, lookup, pelgrom
from godwit.lookup import AXES, FORMAT, QUANTITIES

RATIOS = ("gm_id", "gds_id", "gdb_id", "gmb_gm", "cgg_w", "cgd_w")
UNITS = {"id_w": "A/um", "gm_id": "1/V", "gds_id": "1/V", "gdb_id": "1/V", "gmb_gm": "1", "cgg_w": "fF/um",
         "cgd_w": "fF/um", "vth": "V", "temperature": "C", "length": "um", "vsb": "V", "vds": "V", "vgs": "V"}
FLOOR = 1e-9
LEAKAGE = 0.5

# Significant bits kept of each stored quantity, of the eleven that float16 holds. Rounding away the last ones
# lets LZMA pack the finer VDS grid into the 10 MB that the tables may take. Nine bits hold a value to 0.2 %
# and eight to 0.4 %, which is kept for the quantities that bend least or matter least. VTH keeps all eleven,
# because its steps along VGS are nearly zero and cost almost nothing.
SIGNIFICANT = {"id_w": 9, "gm_id": 9, "gds_id": 9, "gdb_id": 8, "gmb_gm": 8, "cgg_w": 8, "cgd_w": 9, "vth": 11}

# Relative and absolute bounds of a rebuilt slice: two rounding steps, because a rebuilt value may round to
# either neighbour
TOLERANCE = {name: (2.0 ** (1 - bits), 0.0) for name, bits in SIGNIFICANT.items()} | {"vth": (2.0 ** -10, 1e-4)}
FREQUENCY = 1e6
SECONDS = 900


class TableBuildError(Exception):
    """An ngspice run that failed or printed what cannot be read."""


@dataclass
class Grid:
    """The points that one deck sweeps: one device at one corner."""
    device: kits.Device
    corner: str
    temperatures: tuple
    lengths: tuple
    vsb: tuple
    vds: tuple
    vgs: np.ndarray = field(default=None)

    def __post_init__(self):
        if self.vgs is None:
            low, high = self.device.vgs
            self.vgs = np.round(np.arange(round((high - low) / 0.025) + 1) * 0.025 + low, 6)


def full_grid(device, corner):
    return Grid(device, corner, kits.kit(device.kit).temperatures, device.lengths, device.vsb, device.vds)


def deck(grid):
    """The ngspice deck that sweeps one grid, writing dc_T_D.txt and ac_T_D.txt."""
    device = grid.device
    kit = kits.kit(device.kit)
    sign = device.sign
    lines = [f"* table sweep {device.kit} {device.name} {grid.corner}", *kit.library(grid.corner),
             "vg g 0 dc 0 ac 1", "vgx gx 0 dc 0", "vd d 0 dc 0", "vdx dx 0 dc 0 ac 1"]
    for k, vsb in enumerate(grid.vsb):
        lines.append(f"vb{k} b{k} 0 dc {-sign * vsb:g}")

    # Set a drives the gate for Cgg, set c drives the drain for Cgd and the drain-to-body conductance
    saves, ammeters = [], []
    for i, length in enumerate(grid.lengths):
        for k in range(len(grid.vsb)):
            name = f"{i}_{k}"
            lines.append(f"vsa{name} g ga{name} 0")
            lines.append(kit.instance(f"xa{name}", "d", f"ga{name}", "0", f"b{k}", device, length))
            lines.append(f"vsc{name} gx gc{name} 0")
            lines.append(f"vbc{name} b{k} bc{name} 0")
            lines.append(kit.instance(f"xc{name}", "dx", f"gc{name}", "0", f"bc{name}", device, length))
            path = device.op_path(f"xa{name}")
            saves += [f"@{path}[{p}]" for p in (device.current, "gm", "gds", device.body_gm, "vth")]
            ammeters += [f"vsa{name}#branch", f"vsc{name}#branch", f"vbc{name}#branch"]

    low, step = grid.vgs[0], 0.025
    gates = " ".join(f"{sign * vgs:g}" for vgs in grid.vgs)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite",
              "save " + " ".join(saves)]
    for t, temperature in enumerate(grid.temperatures):
        lines.append(f"option temp={temperature:g}")
        for v, vds in enumerate(grid.vds):
            lines += [f"alter vd dc={sign * vds:g}", f"alter vdx dc={sign * vds:g}"]
            if sign > 0:
                lines.append(f"dc vg {low:g} {grid.vgs[-1]:g} {step:g}")
            else:
                lines.append(f"dc vg {-low:g} {-grid.vgs[-1]:g} {-step:g}")
            lines += [f"wrdata dc_{t}_{v}.txt all", "destroy all"]

        lines.append("save " + " ".join(ammeters))
        for v, vds in enumerate(grid.vds):
            lines += [f"alter vd dc={sign * vds:g}", f"alter vdx dc={sign * vds:g}", f"foreach vgate {gates}",
                      "  alter vg dc = $vgate", "  alter vgx dc = $vgate",
                      f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"  wrdata ac_{t}_{v}.txt all", "  destroy all",
                      "end"]
        lines.append("save " + " ".join(saves))
    lines += ["echo sweep finished", ".endc", ".end", ""]
    return "\n".join(lines)


def _read_columns(path, rows):
    """Columns of one wrdata file by vector name, holding exactly the given number of rows."""
    names, data = kits.read_wrdata(path, TableBuildError)
    if data.shape[0] != rows:
        raise TableBuildError(f"{path}: {data.shape[0]} rows, expected {rows}")
    return names, data


def _column(header, data, name, path):
    matches = [i for i, word in enumerate(header) if word.lower() == name.lower()]
    if not matches:
        raise TableBuildError(f"{path}: no column '{name}'")
    return data[:, matches[0]]


def parse(grid, folder):
    """Arrays of the grid's quantities, shaped (temperature, length, vsb, vds, vgs)."""
    device = grid.device
    count = len(grid.vgs)
    shape = (len(grid.temperatures), len(grid.lengths), len(grid.vsb), len(grid.vds), count)
    current, gm, gds, gdb, gmb, cgg, cgd, vth = (np.zeros(shape) for _ in range(8))
    omega = 2 * np.pi * FREQUENCY
    # Both kits report a PMOS current and threshold as magnitudes
    for t in range(shape[0]):
        for v in range(shape[3]):
            dc_path = folder / f"dc_{t}_{v}.txt"
            dc_header, dc_data = _read_columns(dc_path, count)
            ac_path = folder / f"ac_{t}_{v}.txt"
            ac_header, ac_data = _read_columns(ac_path, count)
            for i in range(shape[1]):
                for k in range(shape[2]):
                    name = f"{i}_{k}"
                    path = device.op_path(f"xa{name}")
                    cell = (t, i, k, v)
                    current[cell] = _column(dc_header, dc_data, f"@{path}[{device.current}]", dc_path)
                    gm[cell] = _column(dc_header, dc_data, f"@{path}[gm]", dc_path)
                    gds[cell] = _column(dc_header, dc_data, f"@{path}[gds]", dc_path)
                    gmb[cell] = _column(dc_header, dc_data, f"@{path}[{device.body_gm}]", dc_path)
                    vth[cell] = _column(dc_header, dc_data, f"@{path}[vth]", dc_path)

                    # wrdata writes a complex vector as real and imaginary columns under one name
                    gate = [j for j, word in enumerate(ac_header) if word.lower() == f"vsa{name}#branch"]
                    drain = [j for j, word in enumerate(ac_header) if word.lower() == f"vsc{name}#branch"]
                    body = [j for j, word in enumerate(ac_header) if word.lower() == f"vbc{name}#branch"]
                    if len(gate) != 2 or len(drain) != 2 or len(body) != 2:
                        raise TableBuildError(f"{ac_path}: no complex gate and body currents of instance {name}")
                    cgg[cell] = ac_data[:, gate[1]] / omega
                    cgd[cell] = -ac_data[:, drain[1]] / omega

                    # Impact ionisation carries drain current out through the body, rising with |VDS|
                    gdb[cell] = -ac_data[:, body[0]]
    return _ratios(grid, current, gm, gds, gdb, gmb, cgg, cgd, vth)


def _ratios(grid, current, gm, gds, gdb, gmb, cgg, cgd, vth):
    where = f"{grid.device.kit} {grid.device.name} {grid.corner}"
    gm_id = gm / current

    # Leave ID/W and the small-signal ratios empty where leakage sets the drain current, below the highest VGS
    # under the gm/ID peak at which gm/ID falls to half the peak, and where ID/W lies nine decades under the
    # curve's largest, which float16 cannot hold. The peak itself can lie above weak inversion, as it does on
    # nfet_g5v0d10v5, whose gm/ID rises from 18.7 /V to 20.3 /V up to 0.7 V.
    index = np.arange(current.shape[-1])
    peak = np.argmax(gm_id, axis=-1)[..., None]
    healthy = np.isfinite(gm_id) & (gm_id >= LEAKAGE * np.take_along_axis(gm_id, peak, axis=-1))
    edge = np.where((index < peak) & ~healthy, index, -1).max(axis=-1, keepdims=True)
    leakage = index <= edge
    leakage |= current < current.max(axis=-1, keepdims=True) * FLOOR
    # Cgd may dip below zero, as it does in saturation at the shortest sky130 PMOS
    for name, values, region in (("ID", current, True), ("gm", gm, ~leakage), ("gds", gds, ~leakage),
                                 ("Cgg", cgg, True)):
        bad = ~(np.isfinite(values) & (values > 0)) & region
        if bad.any():
            raise TableBuildError(f"{where}: {name} is not positive at {int(bad.sum())} points, "
                                  f"first at index {tuple(int(x) for x in np.argwhere(bad)[0])}")
    for name, values in (("Cgd", cgd), ("gdb", gdb)):
        if not np.all(np.isfinite(values)):
            raise TableBuildError(f"{where}: {name} is not finite at {int((~np.isfinite(values)).sum())} points")
    width = grid.device.width
    result = {
        "id_w": current / width,
        "gm_id": gm_id,
        "gds_id": gds / current,
        "gdb_id": gdb / current,
        "gmb_gm": gmb / gm,
        "cgg_w": cgg / width * 1e15,
        "cgd_w": cgd / width * 1e15,
        "vth": vth,
    }
    for name in lookup.SMALL_SIGNAL:
        result[name] = np.where(leakage, np.nan, result[name])
    for name in RATIOS + ("vth",):
        if not np.all(np.isnan(result[name]) | (np.abs(result[name]) < 6.0e4)):
            raise TableBuildError(f"{where}: {name} overflows float16")
    return result


def run_grid(grid, folder, log=print):
    """Sweep one grid in its own folder with one ngspice process."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    begin = time.monotonic()
    kits.kit(grid.device.kit).run(folder, deck(grid), "sweep finished", SECONDS, TableBuildError)
    result = parse(grid, folder)
    log(f"tables: {grid.device.kit} {grid.device.name} {grid.corner} swept in {time.monotonic() - begin:.1f} s")
    return result


def pack(values):
    """The float16 steps along vgs in two byte planes, compressed with LZMA, which packs them far tighter than
    the floats themselves."""
    bits = np.ascontiguousarray(values, dtype=np.float16).view(np.int16)
    steps = np.diff(bits, axis=-1, prepend=np.int16(0)).astype(np.int16)
    planes = steps.ravel().view(np.uint8).reshape(-1, 2).T.copy()
    return np.frombuffer(lzma.compress(planes.tobytes(), preset=9 | lzma.PRESET_EXTREME), dtype=np.uint8)


def trim(values, bits):
    """Values rounded to a number of significant bits, leaving NaN as it is."""
    mantissa, exponent = np.frexp(values)
    return np.ldexp(np.round(mantissa * 2.0 ** bits) / 2.0 ** bits, exponent)


def curve_scale(id_w):
    """A power of two for each vgs curve that brings its largest ID/W to between 2^14 and 2^15."""
    return np.exp2(np.ceil(np.log2(np.nanmax(id_w, axis=-1) / 2.0 ** 15))).astype(np.float32)


def assemble(device, results):
    """Stack the corners of one device into arrays shaped (corner, temperature, length, vsb, vds, vgs)."""
    kit = kits.kit(device.kit)
    return {name: np.stack([results[corner][name] for corner in kit.corners]) for name in results[kit.corners[0]]}


def write(path, device, arrays, pelgrom, command):
    """Save one device's table with the command and kit that made it."""
    kit = kits.kit(device.kit)
    grid = full_grid(device, kit.corners[0])
    meta = {
        "format": FORMAT,
        "kit": kit.name,
        "kit_version": kit.version(),
        "device": device.name,
        "polarity": device.polarity,
        "width_um": device.width,
        "length_breaks": list(device.breaks),
        "command": command,
        "simulator": kits.simulator_version(),
        "frequency_hz": FREQUENCY,
        "axes": list(AXES),
        "units": UNITS,
        "pelgrom": pelgrom,
    }
    shape = tuple(len(axis) for axis in (kit.corners, grid.temperatures, grid.lengths, grid.vsb, grid.vds,
                                         grid.vgs))
    content = {"meta": np.array(json.dumps(meta)), "corner": np.array(kit.corners),
               "temperature": np.array(grid.temperatures, dtype=float), "length": np.array(grid.lengths, dtype=float),
               "vsb": np.array(grid.vsb, dtype=float), "vds": np.array(grid.vds, dtype=float), "vgs": grid.vgs}
    for name in QUANTITIES:
        if arrays[name].shape != shape:
            raise TableBuildError(f"{device.name}: {name} has shape {arrays[name].shape}, expected {shape}")

    # Store ID/W in float16 as a fraction of a power of two for each curve, because its decades overflow float16
    scale = curve_scale(arrays["id_w"])
    content["id_w_scale"] = scale
    for name in QUANTITIES:
        values = arrays[name] / scale[..., None] if name == "id_w" else arrays[name]
        content[name] = pack(trim(values, SIGNIFICANT[name]))
    # Deflate the archive
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, **content)


def build(kit_names, device_names, out, work, jobs, command, log=print):
    """Sweep every corner of the chosen devices in parallel workers and write one table per device."""
    devices = []
    for kit_name in kit_names:
        kit = kits.kit(kit_name)
        kit.check()
        chosen = device_names or list(kit.devices)
        devices += [kit.device(name) for name in chosen if name in kit.devices]
    unknown = set(device_names or []) - {device.name for device in devices}
    if unknown:
        raise kits.KitError(f"no device {', '.join(sorted(unknown))} in kit {', '.join(kit_names)}")

    tasks = {}
    results = {}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        for device in devices:
            kit = kits.kit(device.kit)
            for corner in kit.corners:
                folder = work / device.kit / device.name / corner
                tasks[pool.submit(run_grid, full_grid(device, corner), folder, log)] = (device, corner)
            folder = work / device.kit / device.name / "mismatch"
            tasks[pool.submit(pelgrom.extract, device, folder)] = (device, "mismatch")
        for number, future in enumerate(as_completed(tasks), 1):
            device, part = tasks[future]
            try:
                results.setdefault((device.kit, device.name), {})[part] = future.result()
            except pelgrom.MismatchError as error:
                raise TableBuildError(f"{device.kit} {device.name} mismatch: {error}")
            log(f"tables: {number}/{len(tasks)} runs done")
    finally:
        # Drop the queued runs, because one failed run leaves no table to write
        pool.shutdown(wait=True, cancel_futures=True)

    # Pack every table, then write them all
    outputs = {}
    for device in devices:
        parts = results[(device.kit, device.name)]
        mismatch = parts.pop("mismatch")
        arrays = assemble(device, parts)
        outputs[out / device.kit / f"{device.name}.npz"] = (
            lambda path, device=device, arrays=arrays, mismatch=mismatch: write(path, device, arrays, mismatch,
                                                                                command))
    written = document.publish(outputs)
    for path in written:
        log(f"tables: wrote {path} ({path.stat().st_size / 1e3:.0f} kB)")
    return written


def slice_grid(kit_name):
    """The small grid that CI sweeps again: the kit's first NMOS at tt and 37 C, one length, VSB of 0."""
    kit = kits.kit(kit_name)
    device = next(device for device in kit.devices.values() if device.polarity == "n")
    return Grid(device, "tt", (37.0,), (device.lengths[2],), (0.0,), device.vds[2::3])


def check_slice(kit_name, tables_folder, work, log=print):
    """Sweep the kit's slice again and compare it with the committed table, returning the differences."""
    grid = slice_grid(kit_name)
    fresh = run_grid(grid, work / kit_name / "slice", log)
    table = lookup.load(kit_name, grid.device.name, tables_folder)
    corner = table.corners.index(grid.corner)
    index = np.ix_([table.temperatures.tolist().index(t) for t in grid.temperatures],
                   [table.lengths.tolist().index(length) for length in grid.lengths],
                   [table.vsb.tolist().index(vsb) for vsb in grid.vsb],
                   [table.vds.tolist().index(vds) for vds in grid.vds], range(len(table.vgs)))
    differences = []
    for name in QUANTITIES:
        stored = table.raw[name][corner][index]
        scale = curve_scale(fresh["id_w"])[..., None] if name == "id_w" else 1.0
        rebuilt = trim(fresh[name] / scale, SIGNIFICANT[name]).astype(np.float16).astype(float) * scale
        if stored.shape != rebuilt.shape:
            differences.append(f"{name}: shape {rebuilt.shape} against the committed {stored.shape}")
            continue
        empty = np.isnan(stored)
        if np.any(empty != np.isnan(rebuilt)):
            differences.append(f"{name}: rebuilt and committed ({table.path}) are empty at different points")
            continue
        stored, rebuilt = stored[~empty], rebuilt[~empty]
        relative, absolute = TOLERANCE[name]
        excess = np.abs(rebuilt - stored) - (relative * np.abs(stored) + absolute)
        worst = float(np.max(np.abs(rebuilt - stored) / np.maximum(np.abs(stored), 1e-30)))
        log(f"tables: {kit_name} {grid.device.name} slice {name} differs by at most {worst:.2e} relative")
        if not np.all(excess <= 0):
            differences.append(f"{name}: rebuilt differs from {table.path} at {int((excess > 0).sum())} points, "
                               f"by up to {worst:.2e} relative")
    return differences
