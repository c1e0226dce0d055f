# Trim search on stand-in offset tables, and the log parsing around it
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import trim  # noqa: E402


class StandIn:
    def __init__(self, offsets):
        self.offsets = offsets
        self.order = []

    def __call__(self, code):
        self.order.append(code)
        return self.offsets[code]


def linear(step_mv, zero_code):
    return {code: step_mv * (zero_code - code) for code in range(32)}


def with_pair(code, above_mv, below_mv, step_mv=2.0):
    table = {}
    for other in range(32):
        if other <= code:
            table[other] = above_mv + step_mv * (code - other)
        else:
            table[other] = below_mv - step_mv * (other - code - 1)
    return table


class Search(unittest.TestCase):
    def test_code_above_centre(self):
        bench = StandIn(linear(2.0, 19.65))
        result = trim.search(bench)
        self.assertEqual(bench.order[0], 16)
        self.assertEqual(result["code"], 20)
        self.assertAlmostEqual(result["offset_mv"], -0.7)
        self.assertAlmostEqual(result["untrimmed_mv"], 7.3)
        self.assertAlmostEqual(result["lsb_mv"], 2.0)
        self.assertTrue(result["bracketed"])
        self.assertIn(19, result["offsets"])
        self.assertIn(20, result["offsets"])

    def test_code_below_centre(self):
        bench = StandIn(linear(2.34, 10.7))
        result = trim.search(bench)
        self.assertEqual(bench.order[0], 16)
        self.assertEqual(result["code"], 11)
        self.assertAlmostEqual(result["offset_mv"], -0.702)
        self.assertAlmostEqual(result["untrimmed_mv"], -12.402)
        self.assertAlmostEqual(result["lsb_mv"], 2.34)
        self.assertTrue(result["bracketed"])

    def test_every_code_measured_once(self):
        bench = StandIn(linear(2.0, 5.2))
        trim.search(bench)
        self.assertEqual(len(bench.order), len(set(bench.order)))
        self.assertLessEqual(len(bench.order), 6)

    def test_nearer_code_below_zero(self):
        result = trim.search(StandIn(with_pair(21, 1.6, -0.4)))
        self.assertEqual(result["code"], 22)
        self.assertAlmostEqual(result["offset_mv"], -0.4)
        self.assertAlmostEqual(result["lsb_mv"], 2.0)

    def test_nearer_code_above_zero(self):
        result = trim.search(StandIn(with_pair(21, 0.4, -1.6)))
        self.assertEqual(result["code"], 21)
        self.assertAlmostEqual(result["offset_mv"], 0.4)
        self.assertAlmostEqual(result["lsb_mv"], 2.0)

    def test_nearer_code_below_centre(self):
        result = trim.search(StandIn(with_pair(9, 1.1, -0.9)))
        self.assertEqual(result["code"], 10)
        result = trim.search(StandIn(with_pair(9, 0.9, -1.1)))
        self.assertEqual(result["code"], 9)

    def test_all_positive(self):
        bench = StandIn(linear(2.0, 45.0))
        result = trim.search(bench)
        self.assertFalse(result["bracketed"])
        self.assertEqual(result["code"], 31)
        self.assertAlmostEqual(result["offset_mv"], 28.0)
        self.assertAlmostEqual(result["lsb_mv"], 2.0)

    def test_all_negative(self):
        bench = StandIn(linear(2.0, -3.0))
        result = trim.search(bench)
        self.assertFalse(result["bracketed"])
        self.assertEqual(result["code"], 0)
        self.assertAlmostEqual(result["offset_mv"], -6.0)
        self.assertAlmostEqual(result["lsb_mv"], 2.0)

    def test_rising_pair_fails(self):
        table = linear(2.0, 26.0)
        table[24] = table[16] + 1.0
        with self.assertRaisesRegex(trim.TrimError, "non-monotonic.*code 16.*code 24"):
            trim.search(StandIn(table))

    def test_reversed_dac_fails(self):
        with self.assertRaisesRegex(trim.TrimError, "non-monotonic"):
            trim.search(StandIn(linear(-2.0, 20.0)))

    def test_flat_pair_fails(self):
        table = linear(2.0, 21.5)
        table[21] = table[22]
        with self.assertRaisesRegex(trim.TrimError, "non-monotonic"):
            trim.search(StandIn(table))


class Logs(unittest.TestCase):
    def test_good_post_log(self):
        path = os.path.join(CASES, "trim_post_good.log")
        self.assertAlmostEqual(trim.read_figure(path, "offset_mv"), -13.6272)

    def test_garbled_post_log(self):
        with self.assertRaisesRegex(trim.TrimError, "not a number.*trim_post_garbled.log"):
            trim.read_figure(os.path.join(CASES, "trim_post_garbled.log"), "offset_mv")

    def test_nan_post_log(self):
        with self.assertRaisesRegex(trim.TrimError, "not finite"):
            trim.read_figure(os.path.join(CASES, "trim_post_nan.log"), "offset_mv")

    def test_post_log_without_figure(self):
        with self.assertRaisesRegex(trim.TrimError, "no line 'offset_mv = number'"):
            trim.read_figure(os.path.join(CASES, "trim_post_error.log"), "offset_mv")

    def test_missing_post_log(self):
        with self.assertRaisesRegex(trim.TrimError, "no log .*absent.log"):
            trim.read_figure(os.path.join(CASES, "absent.log"), "offset_mv")

    def test_clean_spice_log(self):
        path = os.path.join(CASES, "trim_spice_good.log")
        trim.check_spice_log(path)
        self.assertAlmostEqual(trim.read_figure(path, "temp_c"), 0.0)
        self.assertAlmostEqual(trim.read_figure(path, "vdd_v"), 1.62)

    def test_spice_log_with_error(self):
        with self.assertRaisesRegex(trim.TrimError, "unknown subckt.*trim_spice_error.log"):
            trim.check_spice_log(os.path.join(CASES, "trim_spice_error.log"))

    def test_missing_spice_log(self):
        with self.assertRaises(trim.TrimError):
            trim.check_spice_log(os.path.join(CASES, "absent.log"))


class Deck(unittest.TestCase):
    def test_offset_deck(self):
        with open(trim.OFFSET_DECK) as handle:
            template = handle.read()
        deck = trim.offset_deck(template, "/run/header.spice", "/run/cells.spice", 7, "150u", 0.0, 1.62)
        lines = deck.splitlines()
        self.assertEqual(lines[0], "MODISC offset at trim code 7")
        self.assertEqual(lines[1], '.include "/run/header.spice"')
        self.assertEqual(lines[2], '.include "/run/cells.spice"')
        self.assertIn(".temp 0", lines)
        self.assertIn(".param vdd=1.62", lines)
        self.assertIn(".param code=7", lines)
        self.assertIn(".param stop=150u", lines)
        self.assertNotIn(".param code=16", lines)
        self.assertIn('.include "%s"' % os.path.join(trim.ROOT, "benches", "fixture.spice"), lines)
        self.assertLess(lines.index("run"), lines.index("print temp_c vdd_v"))
        self.assertIn(".param fit_from=3", lines)

    def test_drift_deck_fits_later(self):
        with open(trim.OFFSET_DECK) as handle:
            template = handle.read()
        lines = trim.offset_deck(template, "h", "n", 7, "40u", 100.0, 1.98, 6).splitlines()
        self.assertIn(".param fit_from=6", lines)
        self.assertNotIn(".param fit_from=3", lines)

    def test_deck_without_fit_start_fails(self):
        template = "title\n.param code=16\n.param stop=63u\n.save v(a)\n.control\nrun\n.endc\n"
        with self.assertRaisesRegex(trim.TrimError, "no fit_from line"):
            trim.offset_deck(template, "h", "n", 3, "63u", 27.0, 1.8)

    def test_deck_without_code_fails(self):
        template = "title\n.param stop=63u\n.param fit_from=3\n.save v(a)\n.control\nrun\n.endc\n"
        with self.assertRaisesRegex(trim.TrimError, "no code line"):
            trim.offset_deck(template, "h", "n", 3, "63u", 27.0, 1.8)


class FailedRun(unittest.TestCase):
    def run_trim(self, mode):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, TRIM_STAND_IN=mode, SIGNOFF_DIR=folder,
                               SIGNOFF_HEADER=os.path.join(folder, "header.spice"),
                               SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"),
                               SIGNOFF_CAP="typ", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27", SPICE_USERINIT_DIR=folder,
                               PATH=os.path.join(CASES, "stand_in") + os.pathsep + os.environ["PATH"])
            return subprocess.run([sys.executable, os.path.join(trim.ROOT, "benches", "trim.py")], env=environment,
                                  capture_output=True, text=True)

    def test_simulator_exit_status(self):
        result = self.run_trim("exit")
        self.assertNotEqual(result.returncode, 0)
        self.assertRegex(result.stderr, r"ngspice exited with 1 at code 16, see .*search_code16/run\.log")
        self.assertEqual(result.stdout, "")

    def test_error_line(self):
        result = self.run_trim("error")
        self.assertNotEqual(result.returncode, 0)
        self.assertRegex(result.stderr, r"ngspice: Error: unknown subckt.*search_code16/run\.log")

    def test_post_script_failure(self):
        result = self.run_trim("clean")
        self.assertNotEqual(result.returncode, 0)
        self.assertRegex(result.stderr, r"offset post script exited .*search_code16/post\.log")
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
