"""Interpolation in the device tables."""

import json
import lzma
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from godwit import kits

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"
FORMAT = "godwit device table 2"
QUANTITIES = ("id_w", "gm_id", "gds_id", "gdb_id", "gmb_gm", "cgg_w", "cgd_w", "vth")
# Quantities interpolated in ln(value + offset), because they span decades. The offset lets gdb/ID reach zero.
LOGARITHMIC = {"id_w": 0.0, "gds_id": 0.0, "gdb_id": 1e-7}
# Empty below the gm/ID peak of each curve
SMALL_SIGNAL = ("id_w", "gm_id", "gds_id", "gdb_id", "gmb_gm")
AXES = ("corner", "temperature", "length", "vsb", "vds", "vgs")
SLACK = 1e-9
ORDER = 3


class TableError(Exception):
    """A table that is missing, garbled or asked for a point outside its range."""


@dataclass
class Table:
    path: Path
    meta: dict
    corners: list
    temperatures: np.ndarray
    lengths: np.ndarray
    vsb: np.ndarray
    vds: np.ndarray
    vgs: np.ndarray
    raw: dict
    values: dict

    @property
    def device(self):
        return self.meta["device"]

    @property
    def pelgrom(self):
        return self.meta["pelgrom"]

    def at(self, corner, temp, l, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None):
        """Every quantity at one point, given one of VGS, gm/ID or ID/W. Lengths are in um, voltages in V."""
        if sum(given is not None for given in (vgs, gm_id, id_w)) != 1:
            raise TableError(f"{self.path}: give exactly one of vgs, gm_id and id_w")
        if corner not in self.corners:
            raise TableError(f"{self.path}: no corner '{corner}' (the table has {', '.join(self.corners)})")
        _check(self.temperatures, temp, "temperature", "C", self.path)
        _check(self.lengths, l, "length", "um", self.path)
        _check(self.vsb, vsb, "vsb", "V", self.path)
        _check(self.vds, vds, "vds", "V", self.path)

        # Interpolate in log L and log VDS, along which the quantities bend least, at constant VGS - VTH
        breaks = np.log(np.asarray(self.meta.get("length_breaks", []), dtype=float))
        stencils = (_stencil(self.temperatures, temp), _stencil(np.log(self.lengths), np.log(l), breaks),
                    _stencil(self.vsb, vsb), _stencil(np.log(self.vds), np.log(vds)))
        corner_index = self.corners.index(corner)
        steps = _threshold_steps(self.raw["vth"][corner_index], stencils, self.vgs[1] - self.vgs[0])
        curves = {name: _blend(self.values[name][corner_index], stencils, steps) for name in QUANTITIES}

        if gm_id is not None:
            vgs = _solve_gm_id(self.vgs, curves["gm_id"], gm_id, self.path)
        elif id_w is not None:
            vgs = _solve_id_w(self.vgs, curves["id_w"], id_w, self.path)
        _check(self.vgs, vgs, "vgs", "V", self.path)
        indices, weights = _stencil(self.vgs, vgs)
        point = {"vgs": float(vgs)}
        for name, curve in curves.items():
            value = float(np.dot(weights, curve[indices]))
            if np.isnan(value):
                raise TableError(f"{self.path}: vgs = {vgs:g} V lies below the table's range at this point "
                                 f"(under the gm/ID peak, where leakage sets the drain current), so it holds no {name}")
            point[name] = float(np.exp(value)) - LOGARITHMIC[name] if name in LOGARITHMIC else float(value)
        return point


def _check(axis, x, name, unit, path):
    if not np.isfinite(x) or x < axis[0] - SLACK or x > axis[-1] + SLACK:
        raise TableError(f"{path}: {name} = {x:g} {unit} is outside the table's {axis[0]:g} to {axis[-1]:g} {unit}")


def _stencil(axis, x, breaks=()):
    """Grid indices and Lagrange weights of the cubic (or lower, on a short axis) through x, inside one bin."""
    if len(breaks):
        low = max([b for b in breaks if b <= x + SLACK], default=axis[0])
        high = min([b for b in breaks if b >= x - SLACK and b > low], default=axis[-1])
        inside = np.nonzero((axis >= low - SLACK) & (axis <= high + SLACK))[0]
        indices, weights = _stencil(axis[inside], x)
        return inside[indices], weights
    count = min(ORDER + 1, len(axis))
    if count == 1:
        return np.array([0]), np.array([1.0])
    nearest = np.nonzero(np.abs(axis - x) <= SLACK)[0]
    if len(nearest):
        return nearest[:1], np.array([1.0])
    above = int(np.searchsorted(axis, x))
    first = int(np.clip(above - count // 2, 0, len(axis) - count))
    indices = np.arange(first, first + count)
    points = axis[indices]
    weights = np.array([np.prod([(x - points[m]) / (points[j] - points[m]) for m in range(count) if m != j])
                        for j in range(count)])
    return indices, weights


def _weights(stencils):
    weights = np.ones(())
    for _, axis_weights in stencils:
        weights = np.multiply.outer(weights, axis_weights)
    return weights


def _threshold_steps(vth, stencils, step):
    """How far each grid curve of the stencils lies along VGS from the point, in VGS steps: its VTH less the
    interpolated VTH."""
    threshold = np.median(vth[np.ix_(*(indices for indices, _ in stencils))], axis=-1)
    return (threshold - np.sum(_weights(stencils) * threshold)) / step


def _shifted(block, steps):
    """Each curve along the last axis read a number of steps further on, by the cubic through the four nearest
    points, and NaN where that leaves the curve or meets an empty point."""
    count = block.shape[-1]
    position = np.arange(count) + steps[..., None]
    first = np.clip(np.floor(position).astype(int) - 1, 0, count - ORDER - 1)
    result = np.zeros(position.shape)
    for node in range(ORDER + 1):
        weight = np.ones(position.shape)
        for other in range(ORDER + 1):
            if other != node:
                weight = weight * (position - first - other) / (node - other)
        result = result + weight * np.take_along_axis(block, first + node, axis=-1)
    return np.where((position < 0) | (position > count - 1), np.nan, result)


def _blend(values, stencils, steps):
    """Interpolate over the leading axes, leaving the VGS curve.

    Body bias, length, temperature and VDS move a curve along VGS with its threshold, by about 100 mV from one
    VSB point to the next, which a cubic across the curves would smear. Each curve is therefore read at the
    point's VGS - VTH. Where that reading leaves the VGS range or meets the empty leakage region, the curves are
    blended at the point's VGS instead.
    """
    block = values[np.ix_(*(indices for indices, _ in stencils))]
    weights = _weights(stencils)
    plain = np.tensordot(weights, block, axes=weights.ndim)
    aligned = np.tensordot(weights, _shifted(block, steps), axes=weights.ndim)
    return np.where(np.isnan(aligned), plain, aligned)


def _refine(vgs, curve, upper, short):
    """Bisect between grid points upper - 1 and upper on the cubic through their neighbours."""
    low, high = float(vgs[upper - 1]), float(vgs[upper])
    for _ in range(40):
        middle = 0.5 * (low + high)
        indices, weights = _stencil(vgs, middle)
        value = float(np.dot(weights, curve[indices]))
        if np.isnan(value) or short(value):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _solve_gm_id(vgs, curve, target, path):
    """VGS at which gm/ID falls to the target, on the branch above the curve's peak."""
    if np.all(np.isnan(curve)):
        raise TableError(f"{path}: the table holds no gm/ID at this point")
    peak = int(np.nanargmax(curve))
    if target > curve[peak]:
        raise TableError(f"{path}: gm/ID = {target:g} /V is above the table's largest, "
                         f"{curve[peak]:.4g} /V at vgs = {vgs[peak]:g} V")
    below = np.nonzero(curve[peak:] <= target)[0]
    if not len(below):
        raise TableError(f"{path}: gm/ID = {target:g} /V is below the table's smallest, "
                         f"{curve[-1]:.4g} /V at vgs = {vgs[-1]:g} V")
    upper = peak + int(below[0])
    if upper == peak:
        return float(vgs[peak])

    return _refine(vgs, curve, upper, lambda value: value > target)


def _solve_id_w(vgs, curve, target, path):
    """VGS at which ln ID/W reaches the target, on the rising part of the curve."""
    filled = np.nonzero(~np.isnan(curve))[0]
    if not target > 0 or not len(filled):
        raise TableError(f"{path}: no VGS gives ID/W = {target:g} A/um at this point")
    logarithm = np.log(target)
    if logarithm < curve[filled[0]] or logarithm > curve[-1]:
        raise TableError(f"{path}: ID/W = {target:g} A/um is outside the table's {np.exp(curve[filled[0]]):.3g} "
                         f"to {np.exp(curve[-1]):.3g} A/um at this point")
    upper = filled[0] + int(np.argmax(curve[filled[0]:] >= logarithm))
    if upper == filled[0]:
        return float(vgs[upper])

    return _refine(vgs, curve, upper, lambda value: value < logarithm)


def _unpack(packed, shape, path, name):
    size = int(np.prod(shape))
    if packed.dtype != np.uint8 or packed.ndim != 1:
        raise TableError(f"{path}: {name} is not a packed byte string")
    try:
        planes = np.frombuffer(lzma.decompress(packed.tobytes()), dtype=np.uint8)
    except lzma.LZMAError as error:
        raise TableError(f"{path}: {name} does not unpack ({error})")
    if planes.size != 2 * size:
        raise TableError(f"{path}: {name} holds {planes.size} bytes, expected {2 * size}")
    steps = planes.reshape(2, size).T.copy().view(np.int16).reshape(shape)
    return np.cumsum(steps, axis=-1, dtype=np.int16).view(np.float16).astype(float)


def read(path, kit_name=None, device_name=None):
    """One table file, checked whole."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no table for {device_name or 'this device'} (make tables builds it)")
    if path.stat().st_size == 0:
        raise TableError(f"{path}: the table file is empty")
    try:
        with np.load(path, allow_pickle=False) as content:
            stored = {key: content[key] for key in content.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table ({error})")

    missing = [key for key in ("meta", "id_w_scale") + AXES + QUANTITIES if key not in stored]
    if missing:
        raise TableError(f"{path}: the table has no {', '.join(missing)}")
    try:
        meta = json.loads(str(stored["meta"]))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: unreadable header ({error})")
    if meta.get("format") != FORMAT:
        raise TableError(f"{path}: format '{meta.get('format')}' is not '{FORMAT}'")
    for key, expected in (("kit", kit_name), ("device", device_name)):
        if expected and meta.get(key) != expected:
            raise TableError(f"{path}: the table is for {key} '{meta.get(key)}', not '{expected}'")

    axes = {name: np.asarray(stored[name], dtype=float) for name in AXES[1:]}
    for name, axis in axes.items():
        if axis.ndim != 1 or not len(axis) or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
            raise TableError(f"{path}: axis {name} is not a rising list of numbers")
    corners = [str(corner) for corner in stored["corner"]]
    shape = (len(corners),) + tuple(len(axes[name]) for name in AXES[1:])
    scale = np.asarray(stored["id_w_scale"], dtype=float)
    if scale.shape != shape[:-1] or not np.all(np.isfinite(scale) & (scale > 0)):
        raise TableError(f"{path}: id_w_scale is not {shape[:-1]} positive numbers")
    raw, values = {}, {}
    for name in QUANTITIES:
        raw[name] = _unpack(stored[name], shape, path, name)
        if name == "id_w":
            raw[name] = raw[name] * scale[..., None]
        data = raw[name].copy()
        empty = np.isnan(data) if name in SMALL_SIGNAL else np.zeros(shape, dtype=bool)
        if not np.all(np.isfinite(data) | empty):
            raise TableError(f"{path}: {name} holds values that are not finite")
        if np.any(empty[..., 1:] > empty[..., :-1]):
            raise TableError(f"{path}: {name} has empty points above filled ones on the vgs axis")
        if name in LOGARITHMIC:
            offset = LOGARITHMIC[name]
            if np.any(data[~empty] <= 0) and not offset:
                raise TableError(f"{path}: {name} holds values that are not positive")
            data = np.log(np.maximum(data, 0.0) + offset)
        values[name] = data
    return Table(path=path, meta=meta, corners=corners, temperatures=axes["temperature"], lengths=axes["length"],
                 vsb=axes["vsb"], vds=axes["vds"], vgs=axes["vgs"], raw=raw, values=values)


_loaded = {}


def load(kit_name, device_name, folder=None):
    """The table of one device of one kit, read once."""
    kits.device(kit_name, device_name)
    path = Path(folder or TABLES) / kit_name / f"{device_name}.npz"
    key = (path.resolve(), path.stat().st_mtime_ns if path.is_file() else None)
    if key not in _loaded:
        _loaded[key] = read(path, kit_name, device_name)
    return _loaded[key]
