#!/usr/bin/env python3
"""Jitter budget of the locked loop at I/Q, by source, from the fitted loop and simulated noise."""

# Input, one JSON object (SI units):
#   reference_hz   reference frequency
#   n              oscillator frequency over the reference (2 x the divider's mean ratio)
#   icp            pump current of the loop gain (A), kvco  oscillator gain at the lock (Hz/V)
#   filter         {r1, c1, c2, r3, c3}; cload (F beside C3), cnode (F beside C2), as linear.py takes them
#   pump           {iup, idn, ibleed (A), reset_overlap_s, charge_law,
#                   noise: {frequency, up, down, bleed}}: A^2/Hz into node A from each state's own
#                   devices, up and down while switched on, the bleed always. charge_law is
#                   {lag: [s], charge: [C]}, the net charge a reference cycle into node A, bleed
#                   included, against fdiv's lag behind ref, or "straight" for iup or idn times the lag
#   filter_noise   {frequency, vctrl}: V^2/Hz at vctrl with the pump's output open
#   regulator      {pushing_hz_per_v (oscillator against vreg), noise: {frequency, vreg} (V^2/Hz)}
#   oscillator     {frequency, sphi}: free-running S_phi at the oscillator, rad^2/Hz, one-sided
#   modulator      {nint, frac, dither (0 or 1), seed, cycles}
#   divider_jitter_s, detector_jitter_s   white rms edge jitter a reference cycle
#   reference      optional {frequency, dbc}: the crystal oscillator's L(f); the default is below
#   spur_offsets_hz  optional: offsets at the LO from each simple fraction of SPUR_FRACTIONS at which
#                  frac_spur_dbc judges a word, beside the modulator's own word
# Every table must span the integration band, 10 kHz to 10 MHz.

import argparse
import functools
import json
import math
import os
import sys

import numpy as np
from scipy.integrate import trapezoid
from scipy.optimize import brentq
from scipy.signal import welch

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import linear  # noqa: E402

LOW = 1e4
HIGH = 1e7
POINTS_PER_DECADE = 100

# Assumed 96 MHz crystal oscillator, not measured: -140 dBc/Hz at 10 kHz, falling 20 dB a decade
# to a -155 dBc/Hz floor.
REFERENCE_AT_10KHZ_DBC = -140.0
REFERENCE_FLOOR_DBC = -155.0

# fractional spur: the words near these fractions of the ratio's fraction, the band their LO must lie
# in, and the harmonics of the word whose fractional parts give the tones that a bent law can raise
SPUR_FRACTIONS = ((1, 8), (1, 4), (1, 3), (3, 8), (1, 2))
BAND_HZ = (1452e6, 1492e6)
SPUR_HARMONICS = 16

TERMS = ("pump_up", "pump_down", "bleed", "filter", "oscillator", "regulator", "mash",
         "divider", "detector", "reference")
SPOTS = ((1e4, "10khz"), (1e5, "100khz"), (1e6, "1mhz"), (3e6, "3mhz"), (1e7, "10mhz"))


class InputError(Exception):
    pass


number = linear.number


def require(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise InputError(f"{where} has no {key}")
    return data[key]


def table(data, where, columns):
    """Columns of a noise table as arrays over its frequencies, checked, covering LOW to HIGH."""
    if not isinstance(data, dict):
        raise InputError(f"{where} is not a table")
    result = {}
    for name in ("frequency",) + tuple(columns):
        values = require(data, name, where)
        if not isinstance(values, list) or len(values) < 2:
            raise InputError(f"{where} {name} is not a list of two or more values")
        result[name] = np.array([number(v, f"{where} {name}", strict=False) for v in values])
    frequency = result["frequency"]
    for name in columns:
        if len(result[name]) != len(frequency):
            raise InputError(f"{where} {name} has {len(result[name])} values for {len(frequency)} frequencies")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{where} frequencies do not rise from above zero")
    if frequency[0] > LOW * (1 + 1e-9) or frequency[-1] < HIGH * (1 - 1e-9):
        raise InputError(f"{where} spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {LOW:g} to {HIGH:g}")
    return result


def on_grid(frequency, values, grid):
    """Log-log interpolation of a density onto the grid; zero stays zero."""
    floor = 1e-300
    logs = np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(values, floor)))
    result = np.exp(logs)
    result[result <= floor * 10] = 0.0
    return result


def grid():
    decades = math.log10(HIGH / LOW)
    return np.logspace(math.log10(LOW), math.log10(HIGH), int(round(decades * POINTS_PER_DECADE)) + 1)


def jitter_seconds(frequency, ssb, carrier):
    """rms time jitter of a carrier from its single-sideband L(f) (1/Hz): sqrt(2 int L df) / (2 pi f).

    The trapezoid runs over ln f on L f, which is exact enough on a log grid for any power law."""
    area = trapezoid(ssb * frequency, np.log(frequency))
    return math.sqrt(2.0 * area) / (2.0 * math.pi * carrier)


def loop_responses(data, frequency):
    """Closed-loop low-pass H = G / (1 + G) and high-pass E = 1 / (1 + G) of the fitted loop."""
    parts = require(data, "filter", "the input")
    values = {key: number(require(parts, key, "filter"), key, strict=key in ("r1", "c1")) for key in
              ("r1", "c1", "c2", "r3", "c3")}
    values["c3"] += number(data.get("cload", 0.0), "cload", strict=False)
    values["c2"] += number(data.get("cnode", 0.0), "cnode", strict=False)
    numerator, denominator = linear.polynomials(values, number(data["icp"], "icp"),
                                                number(data["kvco"], "kvco"), number(data["n"], "n"))
    s = 2j * math.pi * frequency
    g = numerator(s) / denominator(s)
    return np.abs(g / (1.0 + g)) ** 2, np.abs(1.0 / (1.0 + g)) ** 2


@functools.lru_cache(maxsize=4)
def dither_bits(seed, count):
    """The top bit of skilo_ctrl's 23-bit LFSR (taps 23 and 18) at each of count steps."""
    lfsr = seed & ((1 << 23) - 1) or 1
    bits = np.empty(count, dtype=np.int64)
    for k in range(count):
        bits[k] = (lfsr >> 22) & 1
        lfsr = ((lfsr << 1) & ((1 << 23) - 1)) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)
    bits.flags.writeable = False
    return bits


def mash_ratios(nint, frac, cycles, dither=1, seed=1, prime=4):
    """Divider ratios of skilo_ctrl's MASH 1-1-1, one a reference cycle, as the RTL registers them, and
    the word each cycle added to the first stage (frac plus the dither bit).

    Each stage adds the previous stage's registered residue; the output sums registered carries,
    y = c1[n-3] + c2[n-2] - c2[n-3] + c3[n-1] - 2 c3[n-2] + c3[n-3]; the dither is the top bit of
    a 23-bit LFSR into the first stage's carry-in. The modulator first runs prime steps unrecorded,
    as the RTL's fill and reset state do, so its carry delays are full.

    Each accumulator is the running sum of what it adds, kept whole: its register is the sum's low
    20 bits and its carry a step is the step's change in the bits above."""
    count = cycles + prime
    words = frac + (dither_bits(seed, count) if dither else np.zeros(count, dtype=np.int64))
    carries = []
    added = words
    for stage in range(3):
        total = np.concatenate(([0], np.cumsum(added)))
        carries.append(np.diff(total >> 20))
        added = total[:-1] & ((1 << 20) - 1)

    def late(carry, steps):
        return np.concatenate((np.zeros(steps, dtype=np.int64), carry[:-steps]))
    c1, c2, c3 = carries
    y = late(c1, 3) + late(c2, 2) - late(c2, 3) + late(c3, 1) - 2 * late(c3, 2) + late(c3, 3)
    return (nint + y)[prime:], words[prime:]


def divider_error(ratios, words, nint, reference, n):
    """Divider edge time error (s) each reference cycle: the running sum of the ratio less the word it
    stands for, in I/Q periods. The sample mean would leave a ramp of up to the modulator's span over
    the record, which reads as a low-frequency noise that is not there."""
    period_iq = 2.0 / (n * reference)
    error = (np.cumsum(ratios - nint) - np.cumsum(words) / float(1 << 20)) * period_iq
    return error - error.mean()


def pump_charge(lag, iup, idn):
    """Net pump charge of a detector pulse of lag seconds: up for a positive lag, down for a negative one."""
    return np.where(lag > 0, iup * lag, idn * lag)


class ChargeLaw:
    """Net charge a reference cycle into node A against the detector's lag, bleed included.

    A measured law is interpolated between its lags and fails outside them. Only an input that names
    the straight law gets iup or idn times the lag less the bleed's charge: taken silently, that line
    hid the fold and every fractional spur once the bleed made every pulse an up pulse."""

    def __init__(self, pump, reference):
        law = require(pump, "charge_law", "pump")
        self.iup = number(require(pump, "iup", "pump"), "iup")
        self.idn = number(require(pump, "idn", "pump"), "idn")
        self.ibleed = number(require(pump, "ibleed", "pump"), "ibleed", strict=False)
        self.period = 1.0 / reference
        if law == "straight":
            self.lags = None
            self.span = (-4 * self.period, 4 * self.period)
            return
        if not isinstance(law, dict):
            raise InputError("pump charge_law is neither a table nor \"straight\"")
        columns = {}
        for name in ("lag", "charge"):
            values = require(law, name, "charge_law")
            if not isinstance(values, list) or len(values) < 5:
                raise InputError(f"charge_law {name} is not a list of five or more values")
            columns[name] = np.array([number(v, f"charge_law {name}", low=-math.inf) for v in values])
        self.lags, self.charges = columns["lag"], columns["charge"]
        if len(self.lags) != len(self.charges):
            raise InputError(f"charge_law has {len(self.charges)} charges for {len(self.lags)} lags")
        if np.any(np.diff(self.lags) <= 0):
            raise InputError("charge_law lags do not rise")
        if np.any(np.diff(self.charges) <= 0):
            raise InputError("charge_law charge does not rise with the lag")
        if self.lags[-1] - self.lags[0] > self.period / 2:
            raise InputError("charge_law spans more than half a reference period")
        self.span = (float(self.lags[0]), float(self.lags[-1]))

    def __call__(self, lag):
        if self.lags is None:
            return pump_charge(lag, self.iup, self.idn) - self.ibleed * self.period
        low, high = self.span
        if lag.min() < low - 1e-18 or lag.max() > high + 1e-18:
            raise InputError(f"a lag of {lag.min() * 1e9:.3f} to {lag.max() * 1e9:.3f} ns lies outside the charge law's "
                             f"{low * 1e9:.3f} to {high * 1e9:.3f} ns")
        return np.interp(lag, self.lags, self.charges)


def modulator(data, reference, n, icp):
    """Detector input phase (rad at the reference) a cycle from the modulator's sequence through the
    pump's charge law, and its folded part. The lock offset returns the bleed's charge."""
    word = require(data, "modulator", "the input")
    nint = require(word, "nint", "modulator")
    frac = require(word, "frac", "modulator")
    cycles = require(word, "cycles", "modulator")
    for name, value, top in (("nint", nint, 31), ("frac", frac, (1 << 20) - 1), ("cycles", cycles, 1 << 22)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0 or value > top:
            raise InputError(f"modulator {name} is {value!r}, not a whole number from 0 to {top}")
    if cycles < 1 << 15:
        raise InputError(f"modulator cycles {cycles} is below 32768")
    law = ChargeLaw(require(data, "pump", "the input"), reference)
    period = 1.0 / reference

    ratios, words = mash_ratios(nint, frac, cycles, int(word.get("dither", 1)), int(word.get("seed", 1)))
    phase, offset, lag, error, charge = charge_phase(ratios, words, nint, reference, n, law, icp)

    # fold: what the charge holds beyond its best straight line in the error
    slope, intercept = np.polyfit(error, charge, 1)
    residual = charge - (intercept + slope * error)
    fold = 2 * math.pi * residual / (icp * period)
    return {"phase": phase, "fold": fold, "offset": offset, "down_share": float(np.mean(lag < 0)),
            "up_width": float(np.mean(np.maximum(lag, 0.0))), "down_width": float(np.mean(np.maximum(-lag, 0.0))),
            "span": (float(error.min()), float(error.max())), "ratios": ratios, "words": words}


def charge_phase(ratios, words, nint, reference, n, law, icp):
    """Detector input phase (rad at the reference) a cycle through the charge law, with the offset at
    which the law's mean charge is nothing; returns the phase, the offset, the lag and the divider's
    error (s) and the charge (C) a cycle."""
    period = 1.0 / reference
    error = divider_error(ratios, words, nint, reference, n)

    def balance(offset):
        return law(offset + error).mean()
    low, high = law.span[0] - error.min(), law.span[1] - error.max()
    if low >= high:
        raise InputError(f"the charge law's {(law.span[1] - law.span[0]) * 1e9:.3f} ns are narrower than the "
                         f"modulator's {(error.max() - error.min()) * 1e9:.3f} ns")
    if not balance(low) < 0 < balance(high):
        raise InputError("the charge law's mean charge does not cross nothing over the lags it holds")
    offset = brentq(balance, low, high, xtol=1e-18)
    lag = offset + error
    charge = law(lag)
    return 2 * math.pi * (charge - charge.mean()) / (icp * period), offset, lag, error, charge


def spur_words(nint, frac, reference, offsets):
    """The modulator's word and the words offsets (Hz at the LO) above each simple fraction, each
    (nint, frac), every one with its LO inside the band."""
    words = [(nint, frac)]
    for top, bottom in SPUR_FRACTIONS:
        for offset in offsets:
            words.append((nint, int(round((top / bottom + offset / reference) * (1 << 20)))))
    for base, word in words:
        lo = reference * (base + word / float(1 << 20))
        if not 0 < word < 1 << 20 or not BAND_HZ[0] <= lo <= BAND_HZ[1]:
            raise InputError(f"the spur word {base} + {word} / 2^20 puts the LO at {lo / 1e6:.3f} MHz, "
                             f"outside {BAND_HZ[0] / 1e6:g} to {BAND_HZ[1] / 1e6:g} MHz")
    return words


def spur_tones(frac, reference, cycles):
    """Offsets (Hz) of the tones a word's modulator can put out: the fractional part of each of its
    first harmonics, from the integration band's low end to half the reference, one a bin."""
    tones = []
    bin_width = reference / cycles
    for k in range(1, SPUR_HARMONICS + 1):
        part = (k * frac) % (1 << 20) / float(1 << 20)
        tone = min(part, 1 - part) * reference
        if LOW <= tone <= reference / 2 and all(abs(tone - other) > bin_width for other in tones):
            tones.append(tone)
    return tones


def fractional_spur(data, reference, icp, sequences=None):
    """Worst fractional spur at I/Q in dBc over the in-band words of spur_words, each at the tones of
    spur_tones, from the modulator's sequence through the charge law and the closed loop, read by a
    Hann-windowed DFT at the tone. Beside it the same DFT's median 5 to 25 bins either side, the floor
    that the modulator's noise puts in one bin: a tone near that floor is noise, not a spur.
    sequences maps a word (nint, frac) to its modulator's (ratios, words) where they are already known.
    Returns (dBc, nint, frac, Hz, floor dBc) or None without spur_offsets_hz."""
    offsets = data.get("spur_offsets_hz")
    if offsets is None:
        return None
    if not isinstance(offsets, list) or not offsets:
        raise InputError("spur_offsets_hz is not a list of offsets")
    offsets = [number(offset, "spur offset") for offset in offsets]
    word = data["modulator"]
    law = ChargeLaw(data["pump"], reference)
    cycles = word["cycles"]
    window = np.hanning(cycles)
    steps = np.arange(cycles)
    bin_width = reference / cycles

    def level(phase, n, f):
        amplitude = 2 * abs(np.sum(phase * np.exp(-2j * math.pi * f / reference * steps))) / window.sum()
        low_pass = loop_responses(dict(data, n=n), np.array([f]))[0][0]
        # peak phase at I/Q; a small phase tone of peak b gives sidebands of b / 2
        return 20 * math.log10(max(amplitude * n / 2 * math.sqrt(low_pass) / 2, 1e-30))

    worst = None
    for base, frac in spur_words(word["nint"], word["frac"], reference, offsets):
        if sequences and (base, frac) in sequences:
            ratios, words = sequences[(base, frac)]
        else:
            ratios, words = mash_ratios(base, frac, cycles, int(word.get("dither", 1)), int(word.get("seed", 1)))
        n = 2 * (base + frac / float(1 << 20))
        phase = window * charge_phase(ratios, words, base, reference, n, law, icp)[0]
        for tone in spur_tones(frac, reference, cycles):
            here = level(phase, n, tone)
            if worst is None or here > worst[0]:
                worst = (here, base, frac, tone, phase, n)
    if worst is None:
        raise InputError("no spur word has a tone inside the integration band")
    here, base, frac, tone, phase, n = worst
    around = [level(phase, n, tone + sign * k * bin_width) for sign in (-1, 1) for k in range(5, 26, 4)]
    return here, base, frac, tone, float(np.median(around))


def sequence_psd(values, reference, frequency):
    """One-sided density (rad^2/Hz) of a sequence sampled at the reference, on the grid."""
    segment = min(len(values), 1 << 15)
    bins, density = welch(values, fs=reference, window="hann", nperseg=segment, detrend="constant")
    keep = bins > 0
    if bins[keep][0] > frequency[0]:
        # below the first bin the density is held at its value there
        frequency = np.maximum(frequency, bins[keep][0])
    return on_grid(bins[keep], density[keep], frequency)


def reference_ssb(data, frequency):
    profile = data.get("reference")
    if profile is None:
        return 10 ** (REFERENCE_AT_10KHZ_DBC / 10) * (1e4 / frequency) ** 2 + 10 ** (REFERENCE_FLOOR_DBC / 10)
    columns = table(profile, "reference", ("dbc",))
    return on_grid(columns["frequency"], 10 ** (columns["dbc"] / 10), frequency)


def evaluate(data):
    """Phase noise at the oscillator (rad^2/Hz, one-sided) by term on the grid, and the figures."""
    if not isinstance(data, dict):
        raise InputError("the input is not an object")
    for key in ("reference_hz", "n", "icp", "kvco", "filter", "pump", "filter_noise", "regulator",
                "oscillator", "modulator", "divider_jitter_s", "detector_jitter_s"):
        require(data, key, "the input")
    reference = number(data["reference_hz"], "reference_hz")
    n = number(data["n"], "n")
    icp = number(data["icp"], "icp")
    kvco = number(data["kvco"], "kvco")
    frequency = grid()
    low_pass, high_pass = loop_responses(data, frequency)
    gain = n * n * low_pass  # detector input phase to oscillator phase
    terms = {}

    # pump and bleed: current at node A to detector phase, i 2 pi / Icp, each state for its share d of a
    # cycle. Gating a noise by a pulse train of duty d passes d of a white density (every harmonic of
    # the reference folds some down) but only d^2 of a density confined below half the reference,
    # such as flicker and the bias lines' noise. The least density of the table is taken as white and
    # the rest as confined.
    pump = data["pump"]
    noise = table(require(pump, "noise", "pump"), "pump noise", ("up", "down", "bleed"))
    overlap = number(require(pump, "reset_overlap_s", "pump"), "reset_overlap_s", strict=False)
    mash = modulator(data, reference, n, icp)
    period = 1.0 / reference
    duty = {"up": (mash["up_width"] + overlap) / period, "down": (mash["down_width"] + overlap) / period,
            "bleed": 1.0}
    to_phase = (2 * math.pi / icp) ** 2
    for name, column in (("pump_up", "up"), ("pump_down", "down"), ("bleed", "bleed")):
        white = float(noise[column].min())
        current = on_grid(noise["frequency"], noise[column], frequency)
        share = duty[column]
        terms[name] = (share * white + share ** 2 * (current - white)) * to_phase * gain

    # filter resistors: vctrl noise through Kvco / s, the loop's high-pass
    columns = table(data["filter_noise"], "filter_noise", ("vctrl",))
    terms["filter"] = kvco ** 2 * on_grid(columns["frequency"], columns["vctrl"], frequency) / frequency ** 2 * high_pass

    # oscillator, free running, high-passed
    columns = table(data["oscillator"], "oscillator", ("sphi",))
    terms["oscillator"] = on_grid(columns["frequency"], columns["sphi"], frequency) * high_pass

    # regulator noise through the pushing. The pushing is the one measured at low frequencies, where
    # the varactor gates' bias follows vreg; above that low-pass only the core's share acts, so the
    # term reads high there.
    regulator = data["regulator"]
    pushing = number(require(regulator, "pushing_hz_per_v", "regulator"), "pushing_hz_per_v", low=-math.inf)
    columns = table(require(regulator, "noise", "regulator"), "regulator noise", ("vreg",))
    terms["regulator"] = pushing ** 2 * on_grid(columns["frequency"], columns["vreg"], frequency) / frequency ** 2 * high_pass

    # modulator through the pump's up and down currents
    terms["mash"] = sequence_psd(mash["phase"], reference, frequency) * gain
    fold = sequence_psd(mash["fold"], reference, frequency) * gain

    # divider and detector: white edge jitter, t to phase 2 pi f_ref t, spread over half the reference
    for name in ("divider", "detector"):
        sigma = number(data[f"{name}_jitter_s"], f"{name}_jitter_s", strict=False)
        terms[name] = (2 * math.pi * reference) ** 2 * 2 * sigma ** 2 / reference * gain * np.ones_like(frequency)

    # reference: twice L gives S_phi
    terms["reference"] = 2 * reference_ssb(data, frequency) * gain

    carrier = n * reference
    figures = {name: jitter_seconds(frequency, terms[name] / 2, carrier) for name in TERMS}
    total = sum(terms[name] for name in TERMS)
    figures["total"] = jitter_seconds(frequency, total / 2, carrier)
    figures["mash_fold"] = jitter_seconds(frequency, fold / 2, carrier)
    # the reset word's sequence serves the spur search too
    known = {(data["modulator"]["nint"], data["modulator"]["frac"]): (mash["ratios"], mash["words"])}
    details = {"offset_ns": mash["offset"] * 1e9, "down_share": mash["down_share"],
               "span_ns": (mash["span"][0] * 1e9, mash["span"][1] * 1e9),
               "duty_up": duty["up"], "duty_down": duty["down"],
               "bandwidth_hz": closed_bandwidth(data), "frac_spur": fractional_spur(data, reference, icp, known)}
    return frequency, terms, total, figures, details


def reference_lo(data, base, frac):
    return data["reference_hz"] * (base + frac / float(1 << 20))


def closed_bandwidth(data):
    values = dict(data["filter"])
    values["c3"] = values["c3"] + data.get("cload", 0.0)
    values["c2"] = values["c2"] + data.get("cnode", 0.0)
    return linear.figures(values, data["icp"], data["kvco"], data["n"])["bw_mhz"] * 1e6


def at_iq(density):
    """L(f) at I/Q in dBc/Hz from S_phi at the oscillator: the divide-by-two takes 6 dB, L is half S_phi."""
    return 10 * np.log10(np.maximum(density / 4 / 2, 1e-300))


def spot(frequency, density, offset):
    return float(np.interp(math.log(offset), np.log(frequency), at_iq(density)))


def write_table(path, frequency, terms, total):
    with open(path, "w") as handle:
        handle.write("offset_hz total " + " ".join(TERMS) + "\n")
        for index, f in enumerate(frequency):
            row = [at_iq(total[index:index + 1])[0]] + [at_iq(terms[name][index:index + 1])[0] for name in TERMS]
            handle.write(f"{f:.6e} " + " ".join(f"{value:.3f}" for value in row) + "\n")


def write_plot(path, frequency, terms, total, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(8, 5))
    for name in TERMS:
        axes.semilogx(frequency, at_iq(terms[name]), label=f"{name} {figures[name] * 1e12:.3f} ps")
    axes.semilogx(frequency, at_iq(total), "k", linewidth=2, label=f"total {figures['total'] * 1e12:.3f} ps")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at I/Q (dBc/Hz)")
    axes.set_ylim(-190, -80)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main(arguments):
    parser = argparse.ArgumentParser(description="jitter budget at I/Q")
    parser.add_argument("input")
    parser.add_argument("--table")
    parser.add_argument("--plot")
    options = parser.parse_args(arguments[1:])
    try:
        try:
            with open(options.input) as handle:
                data = json.load(handle)
        except (OSError, ValueError) as problem:
            raise InputError(f"cannot read {options.input}: {problem}")
        frequency, terms, total, figures, details = evaluate(data)
    except (InputError, linear.InputError) as problem:
        print(f"budget: {problem}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in figures.values()):
        print("budget: a term is not finite", file=sys.stderr)
        return 1

    print(f"jitter_ps = {figures['total'] * 1e12:.4f}")
    for name in TERMS:
        print(f"jitter_ps_{name} = {figures[name] * 1e12:.4f}")
    print(f"mash_fold_ps = {figures['mash_fold'] * 1e12:.4f}")
    print(f"mash_offset_ns = {details['offset_ns']:.4f}")
    print(f"mash_down_share = {details['down_share']:.4f}")
    print(f"mash_span_low_ns = {details['span_ns'][0]:.4f}")
    print(f"mash_span_high_ns = {details['span_ns'][1]:.4f}")
    print(f"pump_duty_up = {details['duty_up']:.4f}")
    print(f"pump_duty_down = {details['duty_down']:.4f}")
    print(f"budget_bw_mhz = {details['bandwidth_hz'] / 1e6:.4f}")
    for offset, label in SPOTS:
        print(f"pn_iq_dbc_{label} = {spot(frequency, total, offset):.2f}")
    if details["frac_spur"] is not None:
        level, base, frac, tone, floor = details["frac_spur"]
        print(f"frac_spur_dbc = {level:.2f}")
        print(f"frac_spur_floor_dbc = {floor:.2f}")
        print(f"frac_spur_nint = {base}")
        print(f"frac_spur_frac = {frac}")
        print(f"frac_spur_hz = {tone:.1f}")
        print(f"frac_spur_lo_mhz = {reference_lo(data, base, frac) / 1e6:.4f}")
    # in-band: the mean power density from 10 to 100 kHz
    inside = frequency <= 1e5
    print(f"pn_iq_inband_dbc = {at_iq(np.array([total[inside].mean()]))[0]:.2f}")
    if options.table:
        write_table(options.table, frequency, terms, total)
    if options.plot:
        write_plot(options.plot, frequency, terms, total, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
