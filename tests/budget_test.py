#!/usr/bin/env python3
"""Tests of scripts/budget.py."""

import copy
import io
import json
import math
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "scripts"))
import budget  # noqa: E402

cases = os.path.join(here, "cases")


def plan(law="straight"):
    """The plan's input, with the pump's charge law named: straight, or None for none."""
    with open(os.path.join(cases, "budget_plan.json")) as handle:
        data = json.load(handle)
    if law is not None:
        data["pump"]["charge_law"] = law
    return data


PERIOD = 1 / 96e6
LOCK = 70e-6 * PERIOD / 400e-6
BLEED_CHARGE = 70e-6 * PERIOD


def bent_law(bend, half_span=1.6e-9, points=17, slope=400e-6):
    """A law about the plan's lock offset whose charge falls short of its slope by bend times the
    bleed's charge a cycle at +-1.4 ns, growing with the square of the lag's distance from lock."""
    x = np.linspace(-half_span, half_span, points)
    charge = slope * x - bend * BLEED_CHARGE * (x / 1.4e-9) ** 2
    return {"lag": list(LOCK + x), "charge": list(charge)}


def run(data):
    """main() on data written to a file: exit code and printed figures."""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "input.json")
        with open(path, "w") as handle:
            json.dump(data, handle)
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            code = budget.main(["budget.py", path])
    figures = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value.split()[0])
    return code, figures


def textbook(data):
    """|H|^2 and |E|^2 of the second-order loop R1 C1, written out: G = Icp Kvco (1 + s R1 C1) / (N C1 s^2)."""
    frequency = budget.grid()
    s = 2j * math.pi * frequency
    parts = data["filter"]
    g = data["icp"] * data["kvco"] * (1 + s * parts["r1"] * parts["c1"]) / (data["n"] * parts["c1"] * s ** 2)
    return frequency, np.abs(g / (1 + g)) ** 2, np.abs(1 / (1 + g)) ** 2


def second_order(data):
    data = copy.deepcopy(data)
    data["filter"].update({"c2": 0.0, "r3": 0.0, "c3": 0.0})
    data["cload"] = 0.0
    data["cnode"] = 0.0
    return data


class Integration(unittest.TestCase):
    carrier = 1472e6

    def test_flat(self):
        frequency = budget.grid()
        level = 10 ** (-120 / 10)
        expected = math.sqrt(2 * level * (1e7 - 1e4)) / (2 * math.pi * self.carrier)
        got = budget.jitter_seconds(frequency, level * np.ones_like(frequency), self.carrier)
        self.assertAlmostEqual(got / expected, 1.0, delta=0.02)

    def test_one_over_f_squared(self):
        frequency = budget.grid()
        a = 10 ** (-100 / 10) * 1e10  # -100 dBc/Hz at 100 kHz
        expected = math.sqrt(2 * a * (1 / 1e4 - 1 / 1e7)) / (2 * math.pi * self.carrier)
        got = budget.jitter_seconds(frequency, a / frequency ** 2, self.carrier)
        self.assertAlmostEqual(got / expected, 1.0, delta=0.02)

    def test_grid_density(self):
        frequency = budget.grid()
        self.assertGreaterEqual(len(frequency), 3 * 50 + 1)
        self.assertAlmostEqual(frequency[0], 1e4)
        self.assertAlmostEqual(frequency[-1], 1e7)


class Modulator(unittest.TestCase):
    def test_mean_and_span(self):
        ratios, words = budget.mash_ratios(15, 349525, 1 << 16)
        self.assertEqual(int(ratios.min()), 15 - 3)
        self.assertLessEqual(int(ratios.max()), 15 + 4)
        self.assertAlmostEqual(ratios.mean(), 15 + 349525.5 / 2 ** 20, delta=1e-4)

    def test_half_without_dither(self):
        # a word of one half: past the start the ratio repeats every four cycles, averaging 14.5 exactly
        ratios, words = budget.mash_ratios(14, 1 << 19, 1000, dither=0)
        self.assertTrue(np.all(words == 1 << 19))
        self.assertEqual(int(np.sum(ratios[100:1000] - 14)), 450)
        self.assertTrue(np.all(ratios[100:996] == ratios[104:1000]))

    def test_edge_span(self):
        # the modulator moves the divider edge by about +-1.4 ns at the reset word
        data = plan()
        result = budget.modulator(data, data["reference_hz"], data["n"], data["icp"])
        low, high = result["span"]
        self.assertTrue(-1.6e-9 < low < -1.1e-9 and 1.1e-9 < high < 1.6e-9, (low, high))


class Fold(unittest.TestCase):
    """Design review, case 2: 5 % pump mismatch folds the modulator's noise unless the bleed keeps
    every pulse an up pulse."""

    def figures(self, idn, ibleed):
        data = plan()
        data["pump"]["idn"] = idn
        data["pump"]["ibleed"] = ibleed
        code, figures = run(data)
        self.assertEqual(code, 0)
        return figures

    def test_fold_without_bleed(self):
        for idn in (380e-6, 420e-6):
            matched = self.figures(400e-6, 0.0)
            folded = self.figures(idn, 0.0)
            self.assertGreater(folded["mash_fold_ps"], 1.0, idn)
            self.assertGreater(folded["jitter_ps_mash"], 2 * matched["jitter_ps_mash"], idn)
            self.assertGreater(folded["mash_down_share"], 0.3, idn)

    def test_bleed_removes_fold(self):
        for idn in (380e-6, 420e-6):
            matched = self.figures(400e-6, 70e-6)
            bled = self.figures(idn, 70e-6)
            self.assertLess(bled["mash_fold_ps"], 0.01, idn)
            self.assertEqual(bled["mash_down_share"], 0.0)
            self.assertAlmostEqual(bled["jitter_ps_mash"] / matched["jitter_ps_mash"], 1.0, delta=0.02)
            # the bleed's charge over the up current, less the modulator's mean lag
            self.assertAlmostEqual(bled["mash_offset_ns"], 70 / 400 / 96e6 * 1e9, delta=0.1)


class FractionalSpur(unittest.TestCase):
    """The fold also makes fractional spurs at in-band words; with the bleed and a straight law only
    the modulator's own tones are left."""

    def spur(self, idn, ibleed):
        data = plan()
        data["pump"]["idn"] = idn
        data["pump"]["ibleed"] = ibleed
        data["spur_offsets_hz"] = [1e5]
        code, figures = run(data)
        self.assertEqual(code, 0)
        return figures

    def test_spur_without_bleed(self):
        figures = self.spur(380e-6, 0.0)
        self.assertGreater(figures["frac_spur_dbc"], -62)
        self.assertGreater(figures["frac_spur_dbc"], figures["frac_spur_floor_dbc"] + 10)
        # a half plus 100 kHz: its second harmonic's tone at 200 kHz
        self.assertEqual(figures["frac_spur_frac"], round((0.5 + 1e5 / 96e6) * 2 ** 20))
        self.assertAlmostEqual(figures["frac_spur_hz"], 2e5, delta=100)
        self.assertAlmostEqual(figures["frac_spur_lo_mhz"], 1488.1, delta=0.01)

    def test_spur_with_bleed(self):
        bled = self.spur(380e-6, 70e-6)
        folded = self.spur(380e-6, 0.0)
        self.assertLess(bled["frac_spur_dbc"], -75)
        self.assertLess(bled["frac_spur_dbc"], folded["frac_spur_dbc"] - 15)

    def test_spur_offset_garbled(self):
        data = plan()
        data["spur_offsets_hz"] = [60e6]
        self.assertEqual(run(data)[0], 1)

    def test_reset_sequence_reused(self):
        # the reset word's sequence from the modulator gives the spur search the same worst
        data = plan()
        data["pump"]["idn"] = 380e-6
        data["pump"]["ibleed"] = 0.0
        data["spur_offsets_hz"] = [1e5]
        reference = data["reference_hz"]
        word = (data["modulator"]["nint"], data["modulator"]["frac"])
        mash = budget.modulator(data, reference, data["n"], data["icp"])
        alone = budget.fractional_spur(data, reference, data["icp"])
        reused = budget.fractional_spur(data, reference, data["icp"], {word: (mash["ratios"], mash["words"])})
        self.assertEqual(alone[1:4], reused[1:4])
        self.assertAlmostEqual(alone[0], reused[0], places=9)


class ChargeLaw(unittest.TestCase):
    """The pump's charge law from transistors: a bent law folds the modulator's noise and raises
    fractional spurs, a straight one does neither."""

    def test_straight_table_matches_named_line(self):
        data = plan(bent_law(0.0))
        data["spur_offsets_hz"] = [1e5]
        code, table = run(data)
        self.assertEqual(code, 0)
        named = plan()
        named["spur_offsets_hz"] = [1e5]
        code, line = run(named)
        self.assertEqual(code, 0)
        self.assertLess(table["mash_fold_ps"], 0.001)
        self.assertAlmostEqual(table["jitter_ps"], line["jitter_ps"], delta=1e-3)
        self.assertAlmostEqual(table["frac_spur_dbc"], line["frac_spur_dbc"], delta=0.05)

    def expected_fold(self, data, bend):
        """The fold's jitter written out: the bend's square of the divider's error less its best
        line, as phase through the closed loop."""
        word = data["modulator"]
        reference, n, icp = data["reference_hz"], data["n"], data["icp"]
        ratios, words = budget.mash_ratios(word["nint"], word["frac"], word["cycles"])
        error = budget.divider_error(ratios, words, word["nint"], reference, n)
        square = error ** 2
        residual = square - np.polyval(np.polyfit(error, square, 1), error)
        fold = -bend * BLEED_CHARGE / 1.4e-9 ** 2 * residual * 2 * math.pi / (icp * PERIOD)
        frequency = budget.grid()
        gain = n * n * budget.loop_responses(data, frequency)[0]
        return budget.jitter_seconds(frequency, budget.sequence_psd(fold, reference, frequency) * gain / 2,
                                     n * reference)

    def test_fold_of_known_bend(self):
        for bend in (0.005, -0.01):
            data = plan(bent_law(bend))
            code, figures = run(data)
            self.assertEqual(code, 0)
            expected = self.expected_fold(data, bend) * 1e12
            self.assertGreater(expected, 0.05)
            self.assertAlmostEqual(figures["mash_fold_ps"] / expected, 1.0, delta=0.03, msg=bend)

    def test_fold_grows_with_bend(self):
        folds = []
        for bend in (0.005, 0.01):
            code, figures = run(plan(bent_law(bend)))
            self.assertEqual(code, 0)
            folds.append(figures["mash_fold_ps"])
        self.assertAlmostEqual(folds[1] / folds[0], 2.0, delta=0.05)

    def spur(self, bend):
        data = plan(bent_law(bend))
        data["spur_offsets_hz"] = [1e5]
        code, figures = run(data)
        self.assertEqual(code, 0)
        return figures

    def test_spur_of_known_bend(self):
        # 2 % puts the eighth's word 100 kHz up at -65.3 dBc, 800 kHz out, 14 dB over the
        # straight law's worst and 7 dB over its own folded floor
        straight = self.spur(0.0)
        bent = self.spur(0.02)
        doubled = self.spur(0.04)
        self.assertGreater(bent["frac_spur_dbc"], straight["frac_spur_dbc"] + 10)
        self.assertGreater(bent["frac_spur_dbc"], bent["frac_spur_floor_dbc"] + 4)
        self.assertAlmostEqual(bent["frac_spur_dbc"], -65.3, delta=1.0)
        self.assertEqual(bent["frac_spur_frac"], round((1 / 8 + 1e5 / 96e6) * 2 ** 20))
        self.assertAlmostEqual(bent["frac_spur_hz"], 8e5, delta=800)
        # the same word and tone, 6 dB up for twice the bend
        self.assertEqual(bent["frac_spur_frac"], doubled["frac_spur_frac"])
        self.assertAlmostEqual(bent["frac_spur_hz"], doubled["frac_spur_hz"], delta=1.0)
        self.assertAlmostEqual(doubled["frac_spur_dbc"] - bent["frac_spur_dbc"], 20 * math.log10(2), delta=0.3)
        self.assertTrue(1452 <= bent["frac_spur_lo_mhz"] <= 1492)

    def test_straight_law_spur_is_the_modulators(self):
        figures = self.spur(0.0)
        self.assertLess(figures["frac_spur_dbc"], -70)

    def test_bent_law_lock_offset(self):
        # a law shifted 100 ps later locks 100 ps later
        data = plan(bent_law(0.01))
        code, first = run(data)
        data["pump"]["charge_law"]["lag"] = [lag + 1e-10 for lag in data["pump"]["charge_law"]["lag"]]
        code, second = run(data)
        self.assertAlmostEqual(second["mash_offset_ns"] - first["mash_offset_ns"], 0.1, delta=1e-3)

    def test_missing_law(self):
        self.assertEqual(run(plan(None))[0], 1)

    def test_garbled_laws(self):
        with open(os.path.join(cases, "charge_law_garbled.json")) as handle:
            garbled = json.load(handle)
        for name, law in garbled.items():
            self.assertEqual(run(plan(law))[0], 1, name)

    def test_short_law(self):
        law = bent_law(0.0, points=4)
        self.assertEqual(run(plan(law))[0], 1)

    def test_narrow_law(self):
        # +-1 ns does not hold the modulator's +-1.35 ns
        self.assertEqual(run(plan(bent_law(0.0, half_span=1e-9)))[0], 1)

    def test_law_beside_lock(self):
        # a law whose span lies wholly past the lock offset cannot balance the bleed
        law = bent_law(0.0)
        law["lag"] = [lag + 2e-9 for lag in law["lag"]]
        law["charge"] = [charge + 0.8e-12 for charge in law["charge"]]
        self.assertEqual(run(plan(law))[0], 1)


class SpurWords(unittest.TestCase):
    offsets = [1e4, 1e5, 5e5, 2e6]

    def test_words_in_band(self):
        words = budget.spur_words(15, 349525, 96e6, self.offsets)
        self.assertEqual(len(words), 1 + 5 * 4)
        self.assertEqual(words[0], (15, 349525))
        for base, frac in words:
            lo = 96e6 * (base + frac / 2 ** 20)
            self.assertTrue(1452e6 <= lo <= 1492e6, lo)
        fractions = sorted({round(frac / 2 ** 20 * 8 * 3) for base, frac in words[1:]})
        self.assertEqual(fractions, [3, 6, 8, 9, 12])
        lowest = min(frac for base, frac in words[1:])
        self.assertAlmostEqual(96e6 * (lowest / 2 ** 20 - 1 / 8), 1e4, delta=50)

    def test_word_outside_band(self):
        with self.assertRaises(budget.InputError):
            budget.spur_words(15, 349525, 96e6, [5e6])
        with self.assertRaises(budget.InputError):
            budget.spur_words(14, 349525, 96e6, self.offsets)

    def test_tones_near_a_fraction(self):
        # 10 kHz above an eighth: the eighth harmonic's tone lies at 80 kHz
        frac = int(round((1 / 8 + 1e4 / 96e6) * 2 ** 20))
        offset = 96e6 * (frac / 2 ** 20 - 1 / 8)
        tones = budget.spur_tones(frac, 96e6, 1 << 17)
        self.assertTrue(any(abs(tone - 8 * offset) < 1 for tone in tones), tones)
        self.assertTrue(all(1e4 <= tone <= 48e6 for tone in tones))


class KnownLoop(unittest.TestCase):
    """Second-order loop with the plan's values: each term against its own formula, which a factor of
    2 in Icp or Kvco breaks."""

    def setUp(self):
        self.data = second_order(plan())
        self.frequency, self.low, self.high = textbook(self.data)

    def pump_up(self, data):
        frequency, terms, total, figures, details = budget.evaluate(data)
        return terms["pump_up"], details["duty_up"]

    def expected_pump(self, duty):
        # white part (the table's least density) times the duty, the rest times its square
        table = np.array(self.data["pump"]["noise"]["up"])
        current = budget.on_grid(np.array(self.data["pump"]["noise"]["frequency"]), table, self.frequency)
        white = table.min()
        weighted = duty * white + duty ** 2 * (current - white)
        return weighted * (2 * math.pi / self.data["icp"]) ** 2 * self.data["n"] ** 2 * self.low

    def test_pump_duty_weights(self):
        # the bleed flows all the time: its term carries its whole density
        frequency, terms, total, figures, details = budget.evaluate(self.data)
        table = np.array(self.data["pump"]["noise"]["bleed"])
        current = budget.on_grid(np.array(self.data["pump"]["noise"]["frequency"]), table, frequency)
        expected = current * (2 * math.pi / self.data["icp"]) ** 2 * self.data["n"] ** 2 * self.low
        self.assertTrue(np.all(np.abs(terms["bleed"] / expected - 1) < 0.01))
        self.assertAlmostEqual(details["duty_up"], (70 / 400 / 96e6 + 250e-12) * 96e6, delta=0.01)

    def test_pump_through_low_pass(self):
        term, duty = self.pump_up(self.data)
        ratio = term / self.expected_pump(duty)
        self.assertTrue(np.all(np.abs(ratio - 1) < 0.01), (ratio.min(), ratio.max()))

    def test_pump_catches_double_icp(self):
        data = copy.deepcopy(self.data)
        data["icp"] *= 2
        term, duty = self.pump_up(data)
        ratio = term / self.expected_pump(duty)
        self.assertGreater(np.max(np.abs(ratio - 1)), 0.5)

    def test_oscillator_through_high_pass(self):
        frequency, terms, total, figures, details = budget.evaluate(self.data)
        sphi = np.array(self.data["oscillator"]["sphi"])
        free = budget.on_grid(np.array(self.data["oscillator"]["frequency"]), sphi, frequency)
        ratio = terms["oscillator"] / (free * self.high)
        self.assertTrue(np.all(np.abs(ratio - 1) < 0.01), (ratio.min(), ratio.max()))

        data = copy.deepcopy(self.data)
        data["kvco"] *= 2
        frequency, terms, total, figures, details = budget.evaluate(data)
        ratio = terms["oscillator"] / (free * self.high)
        self.assertGreater(np.max(np.abs(ratio - 1)), 0.5)

    def test_filter_in_band_value(self):
        # vctrl noise through Kvco / s and the textbook high-pass, at 10 kHz
        frequency, terms, total, figures, details = budget.evaluate(self.data)
        sv = budget.on_grid(np.array(self.data["filter_noise"]["frequency"]),
                            np.array(self.data["filter_noise"]["vctrl"]), frequency)
        expected = self.data["kvco"] ** 2 * sv / frequency ** 2 * self.high
        self.assertAlmostEqual(terms["filter"][0] / expected[0], 1.0, delta=0.01)

    def test_iq_is_6db_below_oscillator(self):
        frequency, terms, total, figures, details = budget.evaluate(self.data)
        level = budget.at_iq(np.array([terms["reference"][0]]))[0]
        oscillator = 10 * math.log10(terms["reference"][0] / 2)
        self.assertAlmostEqual(oscillator - level, 20 * math.log10(2), delta=1e-6)

    def test_reference_in_band(self):
        # -140 dBc/Hz at 10 kHz at 96 MHz, plus 20 log N at the oscillator, less 6 dB at I/Q
        frequency, terms, total, figures, details = budget.evaluate(self.data)
        level = budget.at_iq(np.array([terms["reference"][0] / self.low[0]]))[0]
        expected = 10 * math.log10(10 ** -14 + 10 ** -15.5) + 20 * math.log10(self.data["n"] / 2)
        self.assertAlmostEqual(level, expected, delta=0.05)


class Inputs(unittest.TestCase):
    def test_plan_runs(self):
        code, figures = run(plan())
        self.assertEqual(code, 0)
        terms = [figures[f"jitter_ps_{name}"] for name in budget.TERMS]
        self.assertTrue(all(value > 0 for value in terms))
        self.assertAlmostEqual(math.sqrt(sum(value ** 2 for value in terms)), figures["jitter_ps"], delta=2e-3)

    def test_missing_oscillator(self):
        data = plan()
        del data["oscillator"]
        self.assertEqual(run(data)[0], 1)

    def test_missing_pump_column(self):
        data = plan()
        del data["pump"]["noise"]["down"]
        self.assertEqual(run(data)[0], 1)

    def test_garbled_file(self):
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            code = budget.main(["budget.py", os.path.join(cases, "budget_garbled.json")])
        self.assertEqual(code, 1)
        self.assertEqual(output.getvalue(), "")

    def test_not_json(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "input.json")
            with open(path, "w") as handle:
                handle.write("{\"n\": 30.7,")
            with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
                self.assertEqual(budget.main(["budget.py", path]), 1)

    def test_short_table(self):
        data = plan()
        table = data["regulator"]["noise"]
        keep = [i for i, f in enumerate(table["frequency"]) if f <= 1e6]
        data["regulator"]["noise"] = {key: [table[key][i] for i in keep] for key in table}
        self.assertEqual(run(data)[0], 1)

    def test_unequal_columns(self):
        data = plan()
        data["filter_noise"]["vctrl"] = data["filter_noise"]["vctrl"][:-1]
        self.assertEqual(run(data)[0], 1)

    def test_negative_density(self):
        data = plan()
        data["oscillator"]["sphi"][10] = -1e-12
        self.assertEqual(run(data)[0], 1)

    def test_falling_frequencies(self):
        data = plan()
        data["oscillator"]["frequency"] = list(reversed(data["oscillator"]["frequency"]))
        self.assertEqual(run(data)[0], 1)


if __name__ == "__main__":
    unittest.main()
