"""Pelgrom coefficients from kit mismatch models."""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from godwit import kits

CORNER = "tt"
TEMPERATURE = 37.0
AREAS = ((4.0, 4.0), (8.0, 8.0))
VDS = 0.05
OVERDRIVES = (0.3, 0.6)
STEP = 0.01
SECONDS = 600
THIRD_AREA = (5.0, 2.0)
AGREEMENT = 0.9

# The sky130 native device has model bins only for L from 0.5 um to 0.908 um
NARROW_AREAS = {("sky130", "nfet_03v3_nvt"): ((4.0, 0.9), (16.0, 0.9))}

# Two-sided 90% quantiles of chi-square with 39 degrees of freedom (40 pairs less their mean)
CHI_SQUARE_90 = {39: (25.695, 54.572)}

METHOD = ("VT is the model's operating-point vth of every instance at |VDS| = 50 mV, and beta is the scale "
          "that fits the instance's drain current from |VGS| = VT0 + 0.3 V to VT0 + 0.6 V as the mean "
          "instance's current shifted by that VT and scaled, where VT0 is the maximum-gm extrapolation of the "
          "mean instance.")


class MismatchError(Exception):
    """A mismatch run that failed or printed what cannot be read."""


def areas_of(device):
    return NARROW_AREAS.get((device.kit, device.name), AREAS)


def columns(device, count):
    """The vectors that sweep.txt holds after the gate voltage."""
    return ([f"vs{i}#branch" for i in range(count)]
            + [f"@{device.op_path(f'x{i}')}[vth]" for i in range(count)])


def deck(device, width, length, count, seed):
    """The deck that sweeps the gate of count mismatched instances at one size."""
    kit = kits.kit(device.kit)
    if not (isinstance(seed, int) and seed >= 1):
        raise ValueError(f"ngspice needs a seed of 1 or more, not {seed!r}")
    sign = device.sign
    low, high = device.vgs

    # Set the seed in the deck, because ngspice ignores rndseed from .spiceinit for these draws
    lines = [f"* mismatch sweep {device.kit} {device.name} w={width:g} l={length:g} {count} instances",
             *kit.library(CORNER, mismatch=True), f".option seed={seed}", f".temp {TEMPERATURE:g}",
             "vg g 0 dc 0", f"vd d 0 dc {sign * VDS:g}"]

    # Give every instance its own ammeter
    for i in range(count):
        lines.append(f"vs{i} d d{i} 0")
        lines.append(kit.instance(f"x{i}", f"d{i}", "g", "0", "0", device, length, width))

    vectors = " ".join(columns(device, count))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
              f"dc vg {sign * low:g} {sign * high:g} {sign * STEP:g}", f"wrdata sweep.txt {vectors}",
              "echo mismatch sweep finished", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(device, folder, count):
    """Gate voltage, drain currents and vth of count instances from sweep.txt, as ngspice signs them."""
    path = Path(folder) / "sweep.txt"
    names, data = kits.read_wrdata(path, MismatchError)
    if names[1:] != [name.lower() for name in columns(device, count)]:
        raise MismatchError(f"{folder}: sweep.txt has {len(names)} columns ({' '.join(names[:3])} ...), "
                            f"not the gate and {count} currents and vth")
    expected = round((device.vgs[1] - device.vgs[0]) / STEP) + 1
    if data.shape[0] != expected or not np.all(np.isfinite(data)):
        raise MismatchError(f"{folder}: sweep.txt holds {data.shape[0]} of {expected} gate points "
                            f"or values that are not finite")
    return data[:, 0], data[:, 1:count + 1], data[:, count + 1:]


def measure(device, folder, count):
    """VT shift in V and relative beta shift of every instance, VT0 in V, and the current's VT ratio."""
    gate, current, vth = read_sweep(device, folder, count)
    gate = device.sign * gate
    current = device.sign * current

    # Find VT0 of the mean instance by the maximum-gm extrapolation
    mean = np.mean(current, axis=1)
    gm = np.gradient(mean, gate)
    peak = int(np.argmax(gm))
    if gm[peak] <= 0:
        raise MismatchError(f"{folder}: the mean drain current never rises with the gate")
    vt0 = gate[peak] - mean[peak] / gm[peak] - VDS / 2

    # Keep the strong-inversion window
    window = (gate >= vt0 + OVERDRIVES[0] - 1e-9) & (gate <= vt0 + OVERDRIVES[1] + 1e-9)
    if window.sum() < 5 or gate[-1] < vt0 + OVERDRIVES[1]:
        raise MismatchError(f"{folder}: VT0 = {vt0:.3f} V leaves no window up to VT0 + {OVERDRIVES[1]:g} V "
                            f"in the sweep up to {gate[-1]:.2f} V")
    if not (np.all(current[window] > 0) and np.all(gm[window] > 0)):
        raise MismatchError(f"{folder}: drain currents are not positive and rising in the window")
    # Take VT from the model's vth, because in strong inversion the sky130 mobility terms move the current
    # by only 0.53 to 1.0 of a VT draw, depending on the device.
    first = int(np.argmax(window))
    shift = vth[first] - np.mean(vth[first])
    if not np.std(shift) > 0:
        raise MismatchError(f"{folder}: every instance has the same vth, so the kit drew no mismatch")

    # Check that vth follows the drain currents
    # Both kits report the vth of a PMOS as a positive magnitude, and this check fails if that changes.
    basis = np.stack([mean[window], -gm[window]], axis=1)
    (_, free_shift), *_ = np.linalg.lstsq(basis, current[window] - mean[window][:, None], rcond=None)
    correlation = np.corrcoef(shift, free_shift)[0, 1]
    if not correlation > AGREEMENT:
        raise MismatchError(f"{folder}: vth and the drain currents disagree (correlation {correlation:.3f})")
    ratio = float(np.sum(shift * free_shift) / np.sum(shift * shift))

    # Fit the scale with the shift held at vth
    residual = current[window] - mean[window][:, None] + gm[window][:, None] * shift[None, :]
    gain = mean[window] @ residual / (mean[window] @ mean[window])
    return shift, gain, vt0, ratio


def run(device, width, length, count, seed, folder):
    """Sweep count instances of one size in their own folder, then measure and time them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in ("sweep.txt", "ngspice.log"):
        (folder / old).unlink(missing_ok=True)
    begin = time.monotonic()
    kits.kit(device.kit).run(folder, deck(device, width, length, count, seed), "mismatch sweep finished", SECONDS,
                             MismatchError)
    return (*measure(device, folder, count), time.monotonic() - begin)


def fit(areas, sigmas):
    """A in unit um from pair sigmas at areas [w, l] in um, by least squares through the origin."""
    if areas is None or sigmas is None:
        raise ValueError("fit needs both the areas and the sigmas")
    areas = np.asarray(areas, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.ndim != 1 or sigmas.size == 0:
        raise ValueError(f"fit needs a list of sigmas, not {sigmas.tolist()}")
    if areas.shape != (sigmas.size, 2):
        raise ValueError(f"fit needs one [w, l] for each of the {sigmas.size} sigmas, not {areas.tolist()}")
    if not (np.all(np.isfinite(areas)) and np.all(areas > 0) and np.all(np.isfinite(sigmas))
            and np.all(sigmas > 0)):
        raise ValueError(f"fit needs positive areas and sigmas, not {areas.tolist()} and {sigmas.tolist()}")
    x = 1 / np.sqrt(areas[:, 0] * areas[:, 1])
    return float(np.sum(x * sigmas) / np.sum(x * x))


def extract(device, folder, seed=1, samples=200, areas=None, jobs=1):
    """Pelgrom coefficients of one device at tt and 37 C, from samples instances at each of two areas.

    The decks of the areas run jobs at a time, one ngspice process each.
    """
    if samples < 10:
        raise ValueError(f"extract needs at least 10 samples, not {samples}")
    if jobs not in (1, 2):
        raise ValueError(f"extract runs 1 or 2 ngspice processes, not {jobs}")
    areas = areas or areas_of(device)
    folder = Path(folder)
    begin = time.monotonic()

    # Give every area its own seed, because decks with one seed draw the same normal numbers in order
    seeds = [len(areas) * (seed - 1) + k + 1 for k in range(len(areas))]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run, device, width, length, samples, deck_seed, folder / f"w{width:g}_l{length:g}")
                   for (width, length), deck_seed in zip(areas, seeds)]
        results = [future.result() for future in futures]

    sigma_vt = [float(np.std(shift, ddof=1) * 1e3) for shift, *_ in results]
    sigma_beta = [float(np.std(gain, ddof=1) * 100) for _, gain, *_ in results]
    if not all(sigma > 0 for sigma in sigma_beta):
        raise MismatchError(f"{folder}: every instance has the same beta, so the kit drew no mismatch")

    # Fit pair sigmas
    pair_vt = [math.sqrt(2) * sigma for sigma in sigma_vt]
    pair_beta = [math.sqrt(2) * sigma for sigma in sigma_beta]
    roots = [math.sqrt(width * length) for width, length in areas]
    return {
        "kit": device.kit,
        "device": device.name,
        "avt_mv_um": fit(areas, pair_vt),
        "abeta_pct_um": fit(areas, pair_beta),
        "areas": [[float(width), float(length)] for width, length in areas],
        "avt_area_mv_um": [sigma * root for sigma, root in zip(pair_vt, roots)],
        "abeta_area_pct_um": [sigma * root for sigma, root in zip(pair_beta, roots)],
        "sigma_vt_mv": sigma_vt,
        "sigma_beta_pct": sigma_beta,
        "correlation": [float(np.corrcoef(shift, gain)[0, 1]) for shift, gain, *_ in results],
        "current_vt_ratio": [ratio for *_, ratio, _ in results],
        "vt0_v": [float(vt0) for _, _, vt0, *_ in results],
        "samples": samples,
        "seed": seed,
        "deck_seeds": seeds,
        "corner": CORNER,
        "temperature": TEMPERATURE,
        "method": METHOD,
        "seconds": round(time.monotonic() - begin, 1),
    }


def pair_sigma(device, width, length, folder, pairs=40, seed=1):
    """Sigmas of the VT difference in mV and the relative beta difference in % of pairs at one size."""
    if pairs < 2:
        raise ValueError(f"pair_sigma needs at least 2 pairs, not {pairs}")
    shift, gain, vt0, ratio, seconds = run(device, width, length, 2 * pairs, seed, folder)
    difference = shift[0::2] - shift[1::2]
    relative = (gain[0::2] - gain[1::2]) / (1 + (gain[0::2] + gain[1::2]) / 2)
    return {
        "kit": device.kit,
        "device": device.name,
        "width": float(width),
        "length": float(length),
        "sigma_dvt_mv": float(np.std(difference, ddof=1) * 1e3),
        "sigma_dbeta_pct": float(np.std(relative, ddof=1) * 100),
        "current_vt_ratio": ratio,
        "vt0_v": float(vt0),
        "pairs": pairs,
        "seed": seed,
        "corner": CORNER,
        "temperature": TEMPERATURE,
        "seconds": round(seconds, 1),
    }


def check_third_area(avt_mv_um, folder, device=None, width=THIRD_AREA[0], length=THIRD_AREA[1], pairs=40,
                     seed=101):
    """Compare the VT spread of 40 pairs at a third area with what avt_mv_um predicts there.

    The default seed lies far from the seeds that extract gives its decks, so the draws are fresh.
    """
    if pairs - 1 not in CHI_SQUARE_90:
        counts = ", ".join(str(freedom + 1) for freedom in CHI_SQUARE_90)
        raise ValueError(f"check_third_area has chi-square bounds for {counts} pairs, not {pairs}")
    if not avt_mv_um > 0:
        raise ValueError(f"check_third_area needs a positive A_VT, not {avt_mv_um}")
    device = device or kits.device("sky130", "nfet_01v8")
    measured = pair_sigma(device, width, length, folder, pairs=pairs, seed=seed)
    expected = avt_mv_um / math.sqrt(width * length)
    lower, upper = (math.sqrt(quantile / (pairs - 1)) for quantile in CHI_SQUARE_90[pairs - 1])
    ratio = measured["sigma_dvt_mv"] / expected
    return {
        **measured,
        "avt_mv_um": avt_mv_um,
        "expected_dvt_mv": expected,
        "ratio": ratio,
        "bounds": [lower, upper],
        "within": lower <= ratio <= upper,
    }


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m godwit.pelgrom",
                                     description="Pelgrom coefficients of kit devices from their mismatch models")
    parser.add_argument("kit")
    parser.add_argument("devices", nargs="*", help="device names (default: every device of the kit)")
    parser.add_argument("--folder", type=Path, default=Path("build") / "pelgrom")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="ngspice processes at a time")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.kit)
        results = []
        for name in args.devices or list(kit.devices):
            device = kit.device(name)
            result = extract(device, args.folder / device.kit / device.name, seed=args.seed, samples=args.samples,
                             jobs=args.jobs)
            print(f"pelgrom: {device.kit} {device.name} A_VT {result['avt_mv_um']:.2f} mV um, "
                  f"A_beta {result['abeta_pct_um']:.3f} % um in {result['seconds']:.1f} s")
            results.append(result)
    except (kits.KitError, MismatchError, ValueError) as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 1
    (args.folder / f"{args.kit}.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
