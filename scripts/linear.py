#!/usr/bin/env python3
"""Linear loop figures of the charge-pump loop for each in-range bank code."""

import json
import math
import sys

import numpy as np
from scipy.optimize import brentq, minimize_scalar


class InputError(Exception):
    pass


def number(value, name, low=0.0, strict=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{name} is {value!r}, not a finite number")
    if value < low or (strict and value == low):
        raise InputError(f"{name} is {value}, it must be {'above' if strict else 'at least'} {low}")
    return float(value)


def read(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as problem:
        raise InputError(f"cannot read {path}: {problem}")
    if not isinstance(data, dict):
        raise InputError(f"{path} does not hold an object")
    for key in ("icp", "n", "filter", "codes"):
        if key not in data:
            raise InputError(f"{path} has no {key}")

    parts = data["filter"]
    if not isinstance(parts, dict):
        raise InputError("filter is not an object")
    for key in ("r1", "c1", "c2", "r3", "c3"):
        if key not in parts:
            raise InputError(f"filter has no {key}")
    values = {
        "r1": number(parts["r1"], "r1"),
        "c1": number(parts["c1"], "c1"),
        "c2": number(parts["c2"], "c2", strict=False),
        "r3": number(parts["r3"], "r3", strict=False),
        "c3": number(parts["c3"], "c3", strict=False),
    }

    icp = number(data["icp"], "icp")
    n = number(data["n"], "n")
    codes = data["codes"]
    if not isinstance(codes, list) or not codes:
        raise InputError("codes is not a list of at least one code")
    loops = []
    for entry in codes:
        if not isinstance(entry, dict) or "code" not in entry or "kvco" not in entry:
            raise InputError(f"code entry {entry!r} needs code and kvco")
        loops.append({
            "code": entry["code"],
            "kvco": number(entry["kvco"], f"kvco of code {entry['code']}"),
            "icp": number(entry.get("icp", icp), f"icp of code {entry['code']}"),
            "cload": number(entry.get("cload", 0.0), f"cload of code {entry['code']}", strict=False),
            "cnode": number(entry.get("cnode", 0.0), f"cnode of code {entry['code']}", strict=False),
        })
    return values, n, loops


def polynomials(parts, icp, kvco, n):
    """Open loop G(s) = K (1 + s tau1) / (s^2 D(s)) as numerator and denominator coefficients.

    Z(s) from pump current to vctrl is (1 + s tau1) / (s D(s)) with
    D(s) = C1 (1 + s tau3) + (C2 (1 + s tau3) + C3) (1 + s tau1),
    and G(s) = Icp / (2 pi) Z(s) 2 pi Kvco / (s N).
    """
    tau1 = parts["r1"] * parts["c1"]
    tau3 = parts["r3"] * parts["c3"]
    one = np.poly1d([1.0])
    first = np.poly1d([tau1, 1.0])
    third = np.poly1d([tau3, 1.0])
    d = parts["c1"] * third + (parts["c2"] * third + parts["c3"] * one) * first
    gain = icp * kvco / n
    return gain * first, np.poly1d([1.0, 0.0, 0.0]) * d


def figures(parts, icp, kvco, n):
    numerator, denominator = polynomials(parts, icp, kvco, n)
    characteristic = denominator + numerator
    stable = bool(np.all(characteristic.roots.real < 0))

    def open_loop(f):
        s = 2j * math.pi * f
        return numerator(s) / denominator(s)

    def closed(f):
        g = open_loop(f)
        return abs(g / (1.0 + g))

    # The sweep spans six decades either side of the natural frequency.
    total = parts["c1"] + parts["c2"] + parts["c3"]
    natural = math.sqrt(icp * kvco / n / total) / (2 * math.pi)
    grid = np.logspace(math.log10(natural) - 6, math.log10(natural) + 6, 2401)
    magnitudes = np.array([closed(f) for f in grid])
    reference = magnitudes[0]

    # peaking
    peak = int(np.argmax(magnitudes))
    if 0 < peak < len(grid) - 1:
        result = minimize_scalar(lambda x: -closed(10.0 ** x),
                                 bounds=(math.log10(grid[peak - 1]), math.log10(grid[peak + 1])),
                                 method="bounded", options={"xatol": 1e-9})
        highest = max(-result.fun, magnitudes[peak])
    else:
        highest = magnitudes[peak]
    peaking = 20.0 * math.log10(max(highest, reference) / reference)

    # first fall through -3 dB past the peak
    level = reference / math.sqrt(2.0)
    below = np.nonzero(magnitudes[peak:] < level)[0]
    if len(below) == 0:
        raise InputError("the closed loop never falls 3 dB in the sweep")
    index = peak + int(below[0])
    bandwidth = brentq(lambda x: closed(10.0 ** x) - level,
                       math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-12)
    bandwidth = 10.0 ** bandwidth

    # phase margin at the unity-gain crossing
    gains = np.array([abs(open_loop(f)) for f in grid])
    over = np.nonzero(gains < 1.0)[0]
    if len(over) == 0 or over[0] == 0:
        raise InputError("the open loop does not cross unity gain in the sweep")
    index = int(over[0])
    crossing = 10.0 ** brentq(lambda x: math.log(abs(open_loop(10.0 ** x))),
                              math.log10(grid[index - 1]), math.log10(grid[index]), xtol=1e-12)

    # G = K (1 + s tau1) / (s^2 D): each factor's phase is unambiguous.
    s = 2j * math.pi * crossing
    margin = math.degrees(np.angle(numerator(s)) - np.angle(denominator(s) / s ** 2))
    return {"bw_mhz": bandwidth / 1e6, "peaking_db": peaking,
            "phase_margin_deg": margin, "crossing_mhz": crossing / 1e6, "stable": stable}


def main(arguments):
    if len(arguments) != 2:
        print("usage: linear.py INPUT.json", file=sys.stderr)
        return 2
    try:
        parts, n, loops = read(arguments[1])
        results = []
        for loop in loops:
            # the varactors load vctrl beside C3, and the pump's output node A beside C2
            loaded = dict(parts, c3=parts["c3"] + loop["cload"], c2=parts["c2"] + loop["cnode"])
            result = figures(loaded, loop["icp"], loop["kvco"], n)
            result.update(loop)
            results.append(result)
    except InputError as problem:
        print(f"linear: {problem}", file=sys.stderr)
        return 1

    for result in results:
        print(f"code {result['code']}: kvco {result['kvco'] / 1e6:.4f} MHz/V, icp {result['icp'] * 1e6:.3f} uA,"
              f" bw {result['bw_mhz']:.5f} MHz, peaking {result['peaking_db']:.4f} dB,"
              f" margin {result['phase_margin_deg']:.3f} deg, stable {int(result['stable'])}")
    print(f"bw_min_mhz = {min(r['bw_mhz'] for r in results):.5f}")
    print(f"bw_max_mhz = {max(r['bw_mhz'] for r in results):.5f}")
    print(f"peaking_db = {max(r['peaking_db'] for r in results):.4f}")
    print(f"phase_margin_deg = {min(r['phase_margin_deg'] for r in results):.3f}")
    print(f"unstable_codes = {sum(1 for r in results if not r['stable'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
