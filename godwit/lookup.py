"""Interpolation in the device tables."""

import json
import lzma
import math
import os
import zipfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from godwit import ROOT, kits

TABLES = ROOT / "tables"
FORMAT = "godwit device table 2"
QUANTITIES = ("id_w", "gm_id", "gds_id", "gdb_id", "gmb_gm", "cgg_w", "cgd_w", "vth")
# Quantities interpolated in ln(value + offset), because they span decades. The offset lets gdb/ID reach zero.
LOGARITHMIC = {"id_w": 0.0, "gds_id": 0.0, "gdb_id": 1e-7}
# Empty below the gm/ID peak
SMALL_SIGNAL = ("id_w", "gm_id", "gds_id", "gdb_id", "gmb_gm")
AXES = ("corner", "temperature", "length", "vsb", "vds", "vgs")
SLACK = 1e-9
ORDER = 3


class TableError(Exception):
    """A table that is missing, garbled or asked for a point outside its range."""


# Interpolate in log L and log VDS, along which the quantities bend least
COORDINATES = {"length": np.log, "vds": np.log}
# Cache of blended curves
KEPT = 16384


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
    kept: dict = field(default_factory=dict, repr=False)
    stencils: dict = field(default_factory=dict, repr=False)
    grids: dict = field(init=False, repr=False)
    stacked: np.ndarray = field(init=False, repr=False)
    thresholds: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        self.grids = {"vsb": _Axis(self.vsb), "vds": _Axis(COORDINATES["vds"](self.vds)), "vgs": _Axis(self.vgs)}

        # Stack the quantities along the last axis, each curve extended by one node at either end of VGS
        stacked = _extend(np.stack([self.values[name] for name in QUANTITIES], axis=-1))
        self.values = {name: stacked[..., 1:-1, number] for number, name in enumerate(QUANTITIES)}
        self.stacked = stacked.reshape(-1, len(self.vgs) + 2, len(QUANTITIES))
        self.thresholds = np.median(self.raw["vth"], axis=-1).reshape(-1)

    @property
    def device(self):
        return self.meta["device"]

    @property
    def pelgrom(self):
        return self.meta["pelgrom"]

    def at(self, corner, temp, l, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None):
        """Every quantity at one point, given one of VGS, gm/ID or ID/W. Lengths are in um, voltages in V."""
        for name, value in (("temperature", temp), ("length", l), ("vds", vds), ("vsb", vsb),
                            ("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w)):
            if value is not None and np.ndim(value):
                raise TableError(f"{self.path}: {name} is not one number, so give the points to batch")
        found = self.batch(corner, temp, l, vds, vsb, vgs=vgs, gm_id=gm_id, id_w=id_w)
        return {name: float(value) for name, value in found.items()}

    def batch(self, corner, temp, l, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None):
        """Every quantity at many points of one corner, as arrays of the points' broadcast shape.

        Temperature, length, VDS, VSB and the one of VGS, gm/ID or ID/W that is given may each be a number or an
        array. Lengths are in um, voltages in V.
        """
        given = [(name, value) for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w))
                 if value is not None]
        if len(given) != 1:
            raise TableError(f"{self.path}: give exactly one of vgs, gm_id and id_w")
        if corner not in self.corners:
            raise TableError(f"{self.path}: no corner '{corner}' (the table has {', '.join(self.corners)})")
        (kind, target), = given
        shape, (temp, l, vsb, vds, target) = self._points(
            (("temperature", temp), ("length", l), ("vsb", vsb), ("vds", vds), (kind, target)))
        _check(self.temperatures, temp, "temperature", "C", self.path)
        _check(self.lengths, l, "length", "um", self.path)
        _check(self.vsb, vsb, "vsb", "V", self.path)
        _check(self.vds, vds, "vds", "V", self.path)

        # Look up each point's curves
        corner_index = self.corners.index(corner)
        keys = list(zip(temp.tolist(), l.tolist(), vsb.tolist(), vds.tolist()))
        kept = [self.kept.get((corner_index,) + key) for key in keys]
        missing = {}
        for number, curve in enumerate(kept):
            if curve is None:
                missing.setdefault(keys[number], []).append(number)
        if missing:
            blended = self._blend(corner_index, *np.array(list(missing)).T)
            if len(self.kept) + len(missing) > KEPT:
                self.kept.clear()
            for (key, numbers), curve in zip(missing.items(), blended):
                self.kept[(corner_index,) + key] = curve
                for number in numbers:
                    kept[number] = curve
        curves = np.stack(kept)

        if kind == "gm_id":
            vgs = _solve_gm_id(self.grids["vgs"], curves[..., QUANTITIES.index("gm_id")], target, self.path)
        elif kind == "id_w":
            vgs = _solve_id_w(self.grids["vgs"], curves[..., QUANTITIES.index("id_w")], target, self.path)
        else:
            vgs = target
        _check(self.vgs, vgs, "vgs", "V", self.path)
        indices, weights = _stencils(self.grids["vgs"], vgs)
        rows = np.arange(len(vgs))[:, None]
        values = np.einsum("nk,nkq->nq", weights, curves[rows, indices])
        empty = np.isnan(values)
        if empty.any():
            point, quantity = np.argwhere(empty)[0]
            raise TableError(f"{self.path}: vgs = {vgs[point]:g} V lies below the table's range at this point "
                             f"(under the gm/ID peak, where leakage sets the drain current), so it holds no "
                             f"{QUANTITIES[quantity]}")
        found = {"vgs": vgs.reshape(shape)}
        for number, name in enumerate(QUANTITIES):
            value = values[:, number]
            if name in LOGARITHMIC:
                value = np.exp(value) - LOGARITHMIC[name]
            found[name] = value.reshape(shape)
        return found

    def _points(self, named):
        """The given numbers or arrays as flat arrays of one length, and the shape they broadcast to."""
        arrays = []
        for name, value in named:
            try:
                array = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise TableError(f"{self.path}: {name} is not a number or an array of numbers ({value!r:.60})")
            arrays.append(array)
        try:
            shape = np.broadcast_shapes(*(array.shape for array in arrays))
        except ValueError:
            shapes = ", ".join(f"{name} {array.shape}" for (name, _), array in zip(named, arrays))
            raise TableError(f"{self.path}: the points do not broadcast together ({shapes})")
        if not math.prod(shape) and shape:
            raise TableError(f"{self.path}: no points to look up")
        return shape, [np.broadcast_to(array, shape).ravel() for array in arrays]

    def _blend(self, corner_index, temp, l, vsb, vds):
        """Curves over VGS and quantity at each point, blended from its neighbouring grid curves."""
        shape = self.raw["vth"].shape[:-1]
        breaks = COORDINATES["length"](np.asarray(self.meta.get("length_breaks", []), dtype=float))
        curves = np.empty((len(vds), len(self.vgs), len(QUANTITIES)))
        if np.all(temp == temp[0]) and np.all(l == l[0]):
            pairs, groups = [(temp[0], l[0])], np.zeros(len(temp), dtype=int)
        else:
            pairs, groups = np.unique(np.stack([temp, l], axis=1), axis=0, return_inverse=True)
        for group, (temperature, length) in enumerate(np.asarray(pairs).tolist()):
            members = np.nonzero(groups.reshape(-1) == group)[0]

            # Take the neighbouring curves
            if (temperature, length) not in self.stencils:
                temp_indices, temp_weights = _distinct(*_stencil(self.temperatures, temperature))
                length_indices, length_weights = _distinct(*_stencil(
                    COORDINATES["length"](self.lengths), COORDINATES["length"](length), breaks))
                self.stencils[temperature, length] = (
                    np.ravel_multi_index((0, temp_indices[:, None], length_indices[None, :], 0, 0), shape),
                    temp_weights[:, None] * length_weights[None, :])
            base, outer = self.stencils[temperature, length]
            base = base + corner_index * math.prod(shape[1:])

            # Split the points by whether they lie on the VSB and VDS grids, where one curve stands for the stencil
            vsb_indices, vsb_weights = _stencils(self.grids["vsb"], vsb[members])
            vds_indices, vds_weights = _stencils(self.grids["vds"], COORDINATES["vds"](vds[members]))
            on_vsb = np.all(vsb_indices == vsb_indices[:, :1], axis=1)
            on_vds = np.all(vds_indices == vds_indices[:, :1], axis=1)
            for vsb_grid in (False, True):
                for vds_grid in (False, True):
                    chosen = (on_vsb == vsb_grid) & (on_vds == vds_grid)
                    if not chosen.any():
                        continue
                    vsb_count, vds_count = (1 if vsb_grid else None), (1 if vds_grid else None)
                    rows = (base[None, :, :, None, None]
                            + shape[-1] * vsb_indices[chosen, None, None, :vsb_count, None]
                            + vds_indices[chosen, None, None, None, :vds_count])
                    weights = (outer[None, :, :, None, None] * vsb_weights[chosen, None, None, :vsb_count, None]
                               * vds_weights[chosen, None, None, None, :vds_count])
                    rows, weights = rows.reshape(len(rows), -1), weights.reshape(len(rows), -1)
                    steps = _steps(self.thresholds[rows], weights, self.vgs[1] - self.vgs[0])
                    curves[members[chosen]] = _blend(self.stacked, rows, weights, steps)
        return curves


def _check(axis, values, name, unit, path):
    if values.min() >= axis[0] - SLACK and values.max() <= axis[-1] + SLACK:
        return
    outside = ~np.isfinite(values) | (values < axis[0] - SLACK) | (values > axis[-1] + SLACK)
    if outside.any():
        value = values[np.argmax(outside)]
        raise TableError(f"{path}: {name} = {value:g} {unit} is outside the table's {axis[0]:g} to {axis[-1]:g} "
                         f"{unit}")


class _Axis:
    """Grid points of one axis in the coordinate they are interpolated in, with the denominators of the Lagrange
    weights of every stencil along it."""

    def __init__(self, points):
        self.points = np.asarray(points, dtype=float)
        self.count = min(ORDER + 1, len(self.points))
        nodes = self.points[np.arange(len(self.points) - self.count + 1)[:, None] + np.arange(self.count)]
        self.denominators = np.prod(nodes[:, :, None] - nodes[:, None, :] + np.eye(self.count), axis=2)

        # For the bracket between nodes upper - 1 and upper, the map from the values at its stencil's nodes to
        # the coefficients of their cubic in the bracket's own coordinate, 0 at upper - 1 and 1 at upper
        self.power = np.zeros((len(self.points), self.count, self.count))
        for upper in range(1, len(self.points)):
            first = self.start(upper)
            local = (self.points[first:first + self.count] - self.points[upper - 1]) / (
                self.points[upper] - self.points[upper - 1])
            self.power[upper] = np.linalg.inv(np.vander(local, self.count, increasing=True))

    def start(self, upper):
        """First node of the stencil of the bracket below node upper, as numbers or arrays."""
        return np.minimum(np.maximum(upper - self.count // 2, 0), len(self.points) - self.count)

    def __len__(self):
        return len(self.points)


def _others(factors):
    """For each of a list of arrays, the product of all the others."""
    before = [None] * len(factors)
    after = [None] * len(factors)
    for j in range(1, len(factors)):
        before[j] = factors[0] if j == 1 else before[j - 1] * factors[j - 1]
        after[-j - 1] = factors[-1] if j == 1 else after[-j] * factors[-j]
    return [after[0]] + [before[j] * after[j] for j in range(1, len(factors) - 1)] + [before[-1]]


def _stencil(axis, x, breaks=()):
    """Grid indices and Lagrange weights of the cubic (or lower, on a short axis) through x, inside one bin."""
    if len(breaks):
        low = max([b for b in breaks if b <= x + SLACK], default=axis[0])
        high = min([b for b in breaks if b >= x - SLACK and b > low], default=axis[-1])
        inside = np.nonzero((axis >= low - SLACK) & (axis <= high + SLACK))[0]
        indices, weights = _stencil(axis[inside], x)
        return inside[indices], weights
    indices, weights = _stencils(_Axis(axis), np.array([float(x)]))
    return indices[0], weights[0]


def _stencils(axis, x):
    """Grid indices and Lagrange weights of the cubic through each x, as rows. A point on the grid takes its node
    with weight 1, repeated over the row with weight 0."""
    points, count = axis.points, axis.count
    if count == 1:
        return np.zeros((len(x), 1), dtype=int), np.ones((len(x), 1))
    first = np.minimum(np.maximum(np.searchsorted(points, x) - count // 2, 0), len(points) - count)
    indices = first[:, None] + np.arange(count)
    differences = x[:, None] - points[indices]
    weights = np.stack(_others(list(differences.T)), axis=1) / axis.denominators[first]

    # The stencil holds the nodes either side of x, so a node within SLACK of it is among them
    hits = np.abs(differences) <= SLACK
    on_grid = hits.any(axis=1)
    if on_grid.any():
        indices[on_grid] = indices[on_grid, np.argmax(hits[on_grid], axis=1)][:, None]
        weights[on_grid] = np.eye(count)[0]
    return indices, weights


def _distinct(indices, weights):
    """A stencil without the repeats of its node that a point on the grid has, all of weight 0."""
    first = np.sort(np.unique(indices, return_index=True)[1])
    return indices[first], weights[first]


def _extend(values):
    """Curves along the second last axis with one node more at either end, on the cubic through the four
    nearest. A reading near an end then takes that cubic, as it would inside."""
    lower = 4 * values[..., 0, :] - 6 * values[..., 1, :] + 4 * values[..., 2, :] - values[..., 3, :]
    upper = 4 * values[..., -1, :] - 6 * values[..., -2, :] + 4 * values[..., -3, :] - values[..., -4, :]
    return np.concatenate([lower[..., None, :], values, upper[..., None, :]], axis=-2)


def _steps(thresholds, weights, step):
    """How far each curve of a row lies along VGS from the point, in VGS steps: its VTH less the VTH
    interpolated at the point."""
    return (thresholds - np.sum(weights * thresholds, axis=1, keepdims=True)) / step


def _blend(curves, rows, weights, steps):
    """Curves over VGS and quantity at each point, blended from the extended grid curves of its row.

    Body bias, length, temperature and VDS move a curve along VGS with its threshold, by about 100 mV from one
    VSB point to the next, which a cubic across the curves would smear. Each curve is therefore read at the
    point's VGS - VTH, its steps further along VGS, by the cubic through the four nearest nodes. Where that
    reading leaves the VGS range or meets the empty leakage region in any curve, the curves are blended at the
    point's VGS instead.
    """
    count = curves.shape[1] - 2

    # Weigh the four nodes
    offsets = np.floor(steps)
    nodes = np.arange(ORDER + 1)
    denominators = np.prod(nodes[:, None] - nodes + np.eye(len(nodes)), axis=1)
    taps = np.stack(_others(list(steps - offsets + 1 - nodes[:, None, None])), axis=-1) / denominators

    # Sum the shifted readings
    window = np.clip(offsets.astype(int)[..., None] + np.arange(count + ORDER), 0, count + 1)
    block = curves[rows[..., None], window]
    taps = weights[..., None] * taps
    aligned = np.einsum("ng,ngvq->nvq", taps[..., 0], block[:, :, :count])
    for node in range(1, ORDER + 1):
        aligned += np.einsum("ng,ngvq->nvq", taps[..., node], block[:, :, node:node + count])
    vgs = np.arange(count)
    low, high = steps.min(axis=1, keepdims=True), steps.max(axis=1, keepdims=True)
    aligned[(vgs + low < 0) | (vgs + high > count - 1)] = np.nan

    # Fall back to constant VGS
    plain = np.einsum("ng,ngvq->nvq", weights, curves[rows, 1:-1])
    return np.where(np.isnan(aligned), plain, aligned)


def _refine(vgs, curves, upper, targets, sign):
    """VGS of each row between grid points upper - 1 and upper where its cubic through their neighbours reaches
    the target, rising through it for sign 1 and falling for sign -1.

    Newton steps are taken on the cubic and kept inside the bracket, halving it where a step would leave it.
    """
    rows = np.arange(len(upper))[:, None]
    first = vgs.start(upper)
    values = curves[rows, first[:, None] + np.arange(vgs.count)]
    coefficients = sign * np.einsum("nij,nj->ni", vgs.power[upper], values)
    coefficients[:, 0] -= sign * targets

    # Leave a bracket whose cubic reaches into the empty part of the table at its middle, where the quantities
    # are read as empty and the caller is told so
    empty = np.isnan(coefficients).any(axis=1)
    coefficients[empty] = [-0.5, 1.0] + [0.0] * (vgs.count - 2)

    low, high = np.zeros(len(upper)), np.ones(len(upper))
    step = np.clip(coefficients[:, 0] / (coefficients[:, 0] - coefficients.sum(axis=1)), 0.0, 1.0)
    for _ in range(80):
        value, slope = coefficients[:, -1], 0.0
        for power in range(vgs.count - 2, -1, -1):
            slope = slope * step + value
            value = value * step + coefficients[:, power]
        short = value < 0
        low, high = np.where(short, step, low), np.where(short, high, step)
        with np.errstate(divide="ignore", invalid="ignore"):
            newton = step - value / slope
        inside = (newton > low) & (newton < high)
        taken = np.where(value == 0, step, np.where(inside, newton, 0.5 * (low + high)))
        settled = np.abs(taken - step) <= 1e-13
        step = taken
        if settled.all():
            break
    return vgs.points[upper - 1] + step * (vgs.points[upper] - vgs.points[upper - 1])


def _solve_gm_id(vgs, curves, targets, path):
    """VGS of each row at which gm/ID falls to its target, on the branch above the curve's peak."""
    if np.isnan(curves).all(axis=1).any():
        raise TableError(f"{path}: the table holds no gm/ID at this point")
    rows = np.arange(len(targets))
    peak = np.nanargmax(curves, axis=1)
    largest = curves[rows, peak]
    above = ~(targets <= largest)
    if above.any():
        k = np.argmax(above)
        raise TableError(f"{path}: gm/ID = {targets[k]:g} /V is above the table's largest, "
                         f"{largest[k]:.4g} /V at vgs = {vgs.points[peak[k]]:g} V")
    below = (np.arange(len(vgs)) >= peak[:, None]) & (curves <= targets[:, None])
    missing = ~below.any(axis=1)
    if missing.any():
        k = np.argmax(missing)
        raise TableError(f"{path}: gm/ID = {targets[k]:g} /V is below the table's smallest, "
                         f"{curves[k, -1]:.4g} /V at vgs = {vgs.points[-1]:g} V")
    upper = np.argmax(below, axis=1)

    found = vgs.points[upper].copy()
    inside = upper > peak
    if inside.any():
        found[inside] = _refine(vgs, curves[inside], upper[inside], targets[inside], -1.0)
    return found


def _solve_id_w(vgs, curves, targets, path):
    """VGS of each row at which ln ID/W reaches its target, on the rising part of the curve."""
    filled = ~np.isnan(curves)
    first = np.argmax(filled, axis=1)
    hopeless = ~(targets > 0) | ~filled.any(axis=1)
    if hopeless.any():
        k = np.argmax(hopeless)
        raise TableError(f"{path}: no VGS gives ID/W = {targets[k]:g} A/um at this point")
    rows = np.arange(len(targets))
    logarithms = np.log(targets)
    lowest, highest = curves[rows, first], curves[:, -1]
    outside = (logarithms < lowest) | (logarithms > highest)
    if outside.any():
        k = np.argmax(outside)
        raise TableError(f"{path}: ID/W = {targets[k]:g} A/um is outside the table's {np.exp(lowest[k]):.3g} "
                         f"to {np.exp(highest[k]):.3g} A/um at this point")
    upper = np.argmax(filled & (curves >= logarithms[:, None]), axis=1)

    found = vgs.points[upper].copy()
    inside = upper > first
    if inside.any():
        found[inside] = _refine(vgs, curves[inside], upper[inside], logarithms[inside], 1.0)
    return found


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
_recent = {}


def load(kit_name, device_name, folder=None):
    """The table of one device of one kit, read once and again whenever its file changes."""
    asked = (kit_name, device_name, str(folder))
    if asked in _recent:
        path, stamp, table = _recent[asked]
        try:
            if os.stat(path).st_mtime_ns == stamp:
                return table
        except OSError:
            pass
    kits.device(kit_name, device_name)
    path = Path(folder or TABLES) / kit_name / f"{device_name}.npz"
    key = (path.resolve(), path.stat().st_mtime_ns if path.is_file() else None)
    if key not in _loaded:
        _loaded[key] = read(path, kit_name, device_name)
    _recent[asked] = (path, key[1], _loaded[key])
    return _loaded[key]
