"""Tests of the model bench"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
PS = 1e-12
FC = 1e-15
UA = 1e-6


def compare_values(compares, charge_per_ns=20e-6 * NS):
    """Measures of an ideal run of the given compares: edges exactly as planned, 20 uA pumping."""
    values = {}
    for name, phase, start in compares:
        ref, fb = (moment * NS for moment in model_bench.edges_of(phase, start))
        values[f"ref_{name}"], values[f"phase_{name}"] = ref, fb - ref
        if name == model_bench.STEP:
            values.update(up_delay=100 * PS, dn_delay=110 * PS, up_width=510 * PS, dn_width=500 * PS)
        else:
            values[f"q_{name}"] = charge_per_ns * phase
    return values


def dc_values(up=(19.7, 20.0, 20.4), dn=(19.6, 20.0, 20.5), leak=5e-12):
    values = {"i_leak": leak}
    for level, up_ua, dn_ua in zip(model_bench.LEVELS, up, dn):
        values[f"i_up_{model_bench.level_tag(level)}"] = up_ua * UA
        values[f"i_dn_{model_bench.level_tag(level)}"] = -dn_ua * UA
    return values


def log_of(values):
    return "\n".join(f"{name:<20}=  {value:.6e}" for name, value in values.items()) + "\n"


class Schedule(unittest.TestCase):
    def test_names(self):
        print("model bench: compare names and schedule")
        self.assertEqual(model_bench.compare_name(5.0), "p5ns")
        self.assertEqual(model_bench.compare_name(-0.5), "m500ps")
        self.assertEqual(model_bench.compare_name(-200.0), "m200ns")
        self.assertEqual(model_bench.compare_name(0.0), "step")
        self.assertEqual(model_bench.level_tag(0.3), "0p30")
        self.assertEqual(model_bench.level_tag(0.35), "0p35")

    def test_each_compare_follows_the_last(self):
        compares = model_bench.schedule((2.0, -5.0, 0.0))
        first = model_bench.FIRST_NS
        self.assertEqual(compares[0], ("p2ns", 2.0, first))
        self.assertEqual(compares[1], ("m5ns", -5.0, first + 2.0 + model_bench.SLOT_NS))
        self.assertEqual(compares[2], ("step", 0.0, first + 7.0 + 2 * model_bench.SLOT_NS))

    def test_edges_follow_the_sign(self):
        self.assertEqual(model_bench.edges_of(0.5, 300.0), (300.0, 300.5))
        self.assertEqual(model_bench.edges_of(-0.5, 800.0), (800.5, 800.0))
        self.assertEqual(model_bench.edges_of(0.0, 800.0), (800.0, 800.0))

    def test_windows_end_after_the_later_edge_and_before_the_inputs_fall(self):
        self.assertEqual(model_bench.window_of(-5.0, 100.0), (99.0, 105.0 + model_bench.SETTLE_NS))
        self.assertLess(model_bench.SETTLE_NS, model_bench.FALL_NS)
        self.assertLess(model_bench.FALL_NS, model_bench.SLOT_NS - 1.0)

    def test_no_judged_compare_feeds_a_parameter(self):
        self.assertFalse(set(model_bench.JUDGED_NS) & set(model_bench.PARAMETER_NS))
        for phase in (1.0, 2.0, 5.0, 20.0, 200.0):
            self.assertIn(phase, model_bench.JUDGED_NS)
            self.assertIn(-phase, model_bench.JUDGED_NS)


class Decks(unittest.TestCase):
    def test_compare_deck(self):
        print("model bench: decks")
        compares = model_bench.schedule(model_bench.JUDGED_NS)
        text = model_bench.compare_deck("/run/header.spice", "/run/cells.spice", 0.3, compares)
        self.assertTrue(text.splitlines()[0].startswith("model bench"))
        self.assertIn(".include /run/cells.spice", text)
        self.assertIn(".include /run/header.spice", text)
        self.assertIn("charge_path.spice", text)
        self.assertIn("vprobe CP_OUT 0 0.3\n", text)
        self.assertIn("vreset reset_source 0 pwl(0 0 50n 0 50.2n {vdd})", text)
        self.assertIn("100n 0 100.2n {vdd}", text)
        self.assertIn("101n 0 101.2n {vdd}", text)
        self.assertIn(".meas tran q_p1ns integ i(vprobe) from=99n to=181n", text)
        for name in model_bench.compare_measures(compares):
            self.assertIn(f".meas tran {name} ", text)
        self.assertNotIn("up_delay", text)

    def test_reset_released_before_the_first_compare(self):
        self.assertLess(model_bench.RESET_NS + 10.0, model_bench.FIRST_NS - 1.0)

    def test_parameter_deck_measures_the_pfd_in_step(self):
        compares = model_bench.schedule(model_bench.PARAMETER_NS)
        text = model_bench.compare_deck("/run/header.spice", "/run/cells.spice", 0.35, compares)
        self.assertIn(".meas tran dn_width trig v(xdut.dn) val={vdd/2} rise=1 td=99n "
                      "targ v(xdut.dn) val={vdd/2} fall=1 td=99n", text)
        self.assertIn(".meas tran up_delay trig v(xdut.ref_b) val={vdd/2} rise=1 td=99n "
                      "targ v(xdut.up) val={vdd/2} rise=1 td=99n", text)
        self.assertNotIn("q_step", text)
        self.assertIn(".meas tran q_m500ps integ", text)

    def test_dc_deck(self):
        text = model_bench.dc_deck("/run/header.spice", "/run/cells.spice")
        self.assertTrue(text.splitlines()[0].startswith("model bench"))
        self.assertIn("xpump VDDA 0 IBIAS 0 TM_MEAS GUO GUD GDO GDD SU SD CP_OUT TEST DUMP VBP VBP VBN pump", text)
        self.assertIn("xfollower VDDA 0 CP_OUT DUMP DUMP VBP follower", text)
        self.assertEqual(text.count("dc vcp 0.3 0.4 0.05"), 3)
        self.assertLess(text.index("i_up_0p40"), text.index("alterparam upon=0"))
        self.assertLess(text.index("alterparam dnon=0"), text.index("i_leak"))
        for name in model_bench.dc_measures():
            self.assertIn(f"meas dc {name} find i(vcp)", text)


class Measures(unittest.TestCase):
    def test_reads_a_dc_run(self):
        print("model bench: measures")
        read = model_bench.parse_measures((CASES / "model_dc_ok.log").read_text(), model_bench.dc_measures())
        self.assertAlmostEqual(read["i_up_0p30"], 1.975244e-05, delta=1e-12)
        self.assertAlmostEqual(read["i_dn_0p40"], -2.037839e-05, delta=1e-12)
        self.assertAlmostEqual(read["i_leak"], 1.504952e-11, delta=1e-17)

    def test_failed_or_garbled_dc_run_fails(self):
        for name in ("model_dc_op_failed", "model_dc_garbled"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                model_bench.parse_measures((CASES / f"{name}.log").read_text(), model_bench.dc_measures())

    def test_missing_or_repeated_measure_fails(self):
        compares = model_bench.schedule(model_bench.JUDGED_NS)
        names = model_bench.compare_measures(compares)
        values = compare_values(compares)
        self.assertEqual(set(model_bench.parse_measures(log_of(values), names)), set(names))
        del values["q_p5ns"]
        with self.assertRaises(ValueError):
            model_bench.parse_measures(log_of(values), names)
        with self.assertRaises(ValueError):
            model_bench.parse_measures(log_of(compare_values(compares)) + "q_p5ns = 1e-13\n", names)

    def test_failed_transient_fails(self):
        text = (CASES / "model_compares_failed.log").read_text()
        with self.assertRaises(ValueError):
            model_bench.parse_measures(text, ["ref_p500ps", "fb_p500ps"])


class Parameters(unittest.TestCase):
    def test_currents_and_slopes(self):
        print("model bench: parameters")
        parameters = model_bench.current_parameters(dc_values())
        self.assertAlmostEqual(parameters["I_UP"] / UA, 20.0)
        self.assertAlmostEqual(parameters["I_DN"] / UA, 20.0)
        self.assertAlmostEqual(parameters["G_UP"] / UA, 7.0)
        self.assertAlmostEqual(parameters["G_DN"] / UA, 9.0)
        self.assertEqual(parameters["V_REF"], 0.35)
        self.assertAlmostEqual(parameters["I_LEAK"], 5e-12)

    def test_falling_current_gives_a_negative_slope(self):
        parameters = model_bench.current_parameters(dc_values(up=(20.4, 20.0, 19.7)))
        self.assertAlmostEqual(parameters["G_UP"] / UA, -7.0)

    def test_current_of_the_wrong_sign_fails(self):
        values = dc_values()
        values["i_dn_0p35"] = -values["i_dn_0p35"]
        with self.assertRaises(ValueError):
            model_bench.current_parameters(values)
        with self.assertRaises(KeyError):
            model_bench.current_parameters({name: value for name, value in dc_values().items() if name != "i_up_0p40"})

    def test_reset_delay_is_the_later_pulse_in_either_order(self):
        values = {"phase_step": 0.0, "up_delay": 100 * PS, "dn_delay": 110 * PS, "up_width": 510 * PS,
                  "dn_width": 500 * PS}
        parameters = model_bench.pfd_parameters(values)
        self.assertAlmostEqual(parameters["T_RESET"] / PS, 500, places=6)
        self.assertAlmostEqual(parameters["T_SKEW"] / PS, 10, places=6)
        values.update(up_delay=120 * PS, up_width=480 * PS)
        parameters = model_bench.pfd_parameters(values)
        self.assertAlmostEqual(parameters["T_RESET"] / PS, 480, places=6)
        self.assertAlmostEqual(parameters["T_SKEW"] / PS, -10, places=6)

    def test_input_skew_decides_which_pulse_is_later(self):
        values = {"phase_step": 15 * PS, "up_delay": 100 * PS, "dn_delay": 90 * PS, "up_width": 505 * PS,
                  "dn_width": 500 * PS}
        self.assertAlmostEqual(model_bench.pfd_parameters(values)["T_RESET"] / PS, 500, places=6)

    def test_bad_pfd_run_fails(self):
        good = {"phase_step": 0.0, "up_delay": 100 * PS, "dn_delay": 110 * PS, "up_width": 510 * PS,
                "dn_width": 500 * PS}
        for change in ({"phase_step": 50 * PS}, {"dn_width": -500 * PS}, {"up_delay": 0.0}):
            with self.subTest(change=change), self.assertRaises(ValueError):
                model_bench.pfd_parameters(dict(good, **change))

    def test_compares_keep_their_level_and_window(self):
        compares = model_bench.schedule(model_bench.PARAMETER_NS)
        found = model_bench.read_compares(compare_values(compares), compares, 0.35)
        self.assertEqual([item["name"] for item in found], ["p500ps", "m500ps"])
        self.assertEqual(found[1]["level"], 0.35)
        self.assertAlmostEqual(found[1]["phase"] / PS, -500, places=3)
        self.assertAlmostEqual(found[1]["fb"] - found[1]["ref"], found[1]["phase"])
        begin, end = model_bench.window_of(-0.5, compares[2][2])
        self.assertAlmostEqual(found[1]["start"], begin * NS)
        self.assertAlmostEqual(found[1]["stop"], end * NS)

    def test_swapped_or_misplaced_edges_fail(self):
        compares = model_bench.schedule(model_bench.JUDGED_NS)
        for name, factor in (("phase_p5ns", -1), ("phase_m2ns", 2)):
            values = compare_values(compares)
            values[name] *= factor
            with self.subTest(name=name), self.assertRaises(ValueError):
                model_bench.read_compares(values, compares, 0.3)


class Stimulus(unittest.TestCase):
    def test_each_compare_gets_its_own_slot(self):
        print("model bench: stimulus")
        compares = [{"name": "p5ns", "level": 0.3, "ref": 100.1 * NS, "fb": 105.1 * NS, "start": 99 * NS,
                     "stop": 185 * NS},
                    {"name": "p5ns", "level": 0.4, "ref": 100.1 * NS, "fb": 105.1 * NS, "start": 99 * NS,
                     "stop": 185 * NS}]
        lines = model_bench.stimulus(compares).splitlines()
        self.assertEqual([float(field) for field in lines[0].split()], [1001.1, 1006.1, 1000.0, 1086.0, 0.3])
        self.assertEqual([float(field) for field in lines[1].split()], [2001.1, 2006.1, 2000.0, 2086.0, 0.4])

    def test_window_longer_than_a_slot_fails(self):
        item = {"name": "p900ns", "level": 0.35, "ref": 0.0, "fb": 900 * NS, "start": 0.0, "stop": 1001 * NS}
        with self.assertRaises(ValueError):
            model_bench.stimulus([item])


class Charges(unittest.TestCase):
    compares = [{"name": "p500ps", "level": 0.35, "phase": 500 * PS, "charge": 9 * FC},
                {"name": "m500ps", "level": 0.35, "phase": -500 * PS, "charge": -11 * FC},
                {"name": "p5ns", "level": 0.3, "phase": 5 * NS, "charge": 100 * FC},
                {"name": "p5ns", "level": 0.4, "phase": 5 * NS, "charge": 100 * FC}]

    def test_fixed_charge_closes_each_sign(self):
        print("model bench: charges")
        up, dn = model_bench.fixed_charges(self.compares[:2], [10 * FC, -10 * FC])
        self.assertAlmostEqual(up / FC, -1)
        self.assertAlmostEqual(dn / FC, -1)
        with self.assertRaises(KeyError):
            model_bench.fixed_charges(self.compares[2:], [100 * FC, 100 * FC])

    def test_worst_error_in_both_orders(self):
        error, name, level = model_bench.worst_error(self.compares, [9 * FC, -11 * FC, 104 * FC, 101 * FC])
        self.assertEqual((name, level), ("p5ns", 0.3))
        self.assertAlmostEqual(error, 4)
        error, name, level = model_bench.worst_error(self.compares, [9 * FC, -11 * FC, 101 * FC, 96 * FC])
        self.assertEqual((name, level), ("p5ns", 0.4))
        self.assertAlmostEqual(error, 4)
        error, name, level = model_bench.worst_error(self.compares, [9.9 * FC, -11 * FC, 101 * FC, 101 * FC])
        self.assertEqual((name, level), ("p500ps", 0.35))
        self.assertAlmostEqual(error, 10)

    def test_worst_error_needs_a_charge_for_each_compare(self):
        with self.assertRaises(ValueError):
            model_bench.worst_error(self.compares, [9 * FC, -11 * FC])
        with self.assertRaises(ValueError):
            model_bench.worst_error([], [])
        with self.assertRaises(ValueError):
            model_bench.worst_error([dict(self.compares[0], charge=0.0)], [1 * FC])

    def test_ideal_error_takes_the_worse_sign(self):
        self.assertAlmostEqual(model_bench.ideal_error(self.compares, [9 * FC, -10.5 * FC, 0, 0]), 10)
        self.assertAlmostEqual(model_bench.ideal_error(self.compares, [10.5 * FC, -9 * FC, 0, 0]), 10)

    def test_ideal_error_catches_a_factor_of_two_and_a_sign(self):
        self.assertAlmostEqual(model_bench.ideal_error(self.compares, [20 * FC, -10 * FC, 0, 0]), 100)
        self.assertAlmostEqual(model_bench.ideal_error(self.compares, [10 * FC, 10 * FC, 0, 0]), 200)
        with self.assertRaises(ValueError):
            model_bench.ideal_error(self.compares[2:], [0, 0])

    def test_model_output_needs_every_compare(self):
        text = "compare 1 charge = 1.0e-14\ncompare 2 charge = -1.0e-14\ncompares = 2\n"
        self.assertEqual(model_bench.parse_model_charges(text, 2), [1e-14, -1e-14])
        with self.assertRaises(ValueError):
            model_bench.parse_model_charges(text, 3)
        with self.assertRaises(ValueError):
            model_bench.parse_model_charges(text.replace("-1.0e-14", "minus ten"), 2)


class CompareModel(unittest.TestCase):
    """The SystemVerilog model itself, in Icarus, on compares with a known charge."""

    def run_model(self, parameters, stimulus="300 300.5 299 600.5 0.35\n800.5 800 799 1100.5 0.35\n"):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "stimulus.txt").write_text(stimulus)
            sources = [ROOT / "bench" / "model" / "compare_tb.sv", ROOT / "model" / "compare_model.sv"]
            text = model_bench.icarus(folder, "compare_tb", sources, parameters, "test",
                                      [f"+stimulus={folder / 'stimulus.txt'}"])
            return model_bench.parse_model_charges(text, len(stimulus.splitlines()))

    def test_current_terms(self):
        print("model bench: compare model in Icarus")
        plus, minus = self.run_model({"I_UP": 20e-6, "I_DN": 10e-6, "T_RESET": 400e-12, "T_SKEW": 0.0})
        self.assertAlmostEqual(plus / FC, 20 * 0.5 + (20 - 10) * 0.4, places=6)
        self.assertAlmostEqual(minus / FC, -10 * 0.5 + (20 - 10) * 0.4, places=6)

    def test_currents_follow_the_output_level(self):
        parameters = {"I_UP": 20e-6, "I_DN": 10e-6, "G_UP": 100e-6, "G_DN": -40e-6, "V_REF": 0.35,
                      "T_RESET": 400e-12, "T_SKEW": 0.0}
        high, low = self.run_model(parameters, "300 300.5 299 600.5 0.4\n800 800.5 799 1100.5 0.3\n")
        self.assertAlmostEqual(high / FC, 25 * 0.5 + (25 - 8) * 0.4, places=6)
        self.assertAlmostEqual(low / FC, 15 * 0.5 + (15 - 12) * 0.4, places=6)

    def test_skew_fixed_charge_and_leakage(self):
        parameters = {"I_UP": 20e-6, "I_DN": 20e-6, "T_RESET": 400e-12, "T_SKEW": -50e-12,
                      "Q_FIXED_UP": 1e-15, "Q_FIXED_DN": -2e-15, "I_LEAK": 1e-9}
        plus, minus = self.run_model(parameters)
        self.assertAlmostEqual(plus / FC, 20 * 0.45 + 1 + 301.5 * 1e-3, places=6)
        self.assertAlmostEqual(minus / FC, -20 * 0.55 - 2 + 301.5 * 1e-3, places=6)

    def test_stimulus_without_a_level_fails(self):
        with self.assertRaises(RuntimeError):
            self.run_model({"I_UP": 20e-6}, "300 300.5 299 600.5\n")


class Simulate(unittest.TestCase):
    def test_runs_every_deck_and_returns_its_log(self):
        print("model bench: decks run side by side")
        deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 {value}\n.control\nop\nprint v(b)\n.endc\n.end\n"
        with tempfile.TemporaryDirectory() as folder:
            logs = model_bench.simulate(Path(folder), {"one": deck.replace("{value}", "1k"),
                                                       "three": deck.replace("{value}", "3k")}, 2)
        self.assertRegex(logs["one"], r"v\(b\) = 5\.0+e-01")
        self.assertRegex(logs["three"], r"v\(b\) = 7\.50+e-01")


class Hop(unittest.TestCase):
    def trace(self, folder, samples, hop_us=2.0):
        path = Path(folder) / "hop.dat"
        lines = [f"# hop_us {hop_us:.3f} channel 915"] + [f"{moment:.4f} {frequency:.3f} 0.35"
                                                           for moment, frequency in samples]
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_settle_time_known_answer(self):
        print("model bench: hop settling")
        times = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5]
        frequencies = [915.02e6, 915.005e6, 915e6, 915e6, 916.5e6, 916.008e6, 916.001e6]
        self.assertAlmostEqual(model_bench.settle_time(times, frequencies, 0.0, 2.0, 915e6, 10e3), 1.0)
        self.assertAlmostEqual(model_bench.settle_time(times, frequencies, 2.0, 3.5, 916e6, 10e3), 1.0)

    def test_settle_time_picks_the_last_excursion(self):
        times = [1.0, 2.0, 3.0, 4.0, 5.0]
        self.assertAlmostEqual(model_bench.settle_time(times, [0, 20e3, 0, 0, 0], 0.0, 5.0, 0.0, 10e3), 3.0)
        self.assertAlmostEqual(model_bench.settle_time(times, [20e3, 0, 0, 20e3, 0], 0.0, 5.0, 0.0, 10e3), 5.0)
        self.assertAlmostEqual(model_bench.settle_time(times, [-20e3, 0, 0, 0, 0], 0.0, 5.0, 0.0, 10e3), 2.0)

    def test_never_settles(self):
        times = [1.0, 2.0, 3.0]
        self.assertIsNone(model_bench.settle_time(times, [0, 0, 11e3], 0.0, 3.0, 0.0, 10e3))
        with self.assertRaises(ValueError):
            model_bench.settle_time(times, [0, 0, 0], 4.0, 5.0, 0.0, 10e3)

    def test_hop_figures(self):
        samples = [(0.5, 915.5e6), (1.0, 915e6), (2.0, 915e6), (2.5, 915.3e6), (3.0, 916e6), (4.0, 916e6)]
        with tempfile.TemporaryDirectory() as folder:
            locked, settled, window = model_bench.hop_figures(self.trace(folder, samples))
        self.assertAlmostEqual(locked, 1.0)
        self.assertAlmostEqual(settled, 1.0)
        self.assertAlmostEqual(window, 2.0)

    def test_unlocked_start_fails(self):
        samples = [(0.5, 915.5e6), (1.0, 915e6), (2.0, 914e6), (3.0, 916e6)]
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(ValueError):
            model_bench.hop_figures(self.trace(folder, samples))

    def test_bad_traces_fail(self):
        for name in ("garbled", "noheader", "backwards"):
            with self.subTest(name=name), self.assertRaises(ValueError):
                model_bench.read_trace(CASES / f"model_hop_{name}.dat")
        with self.assertRaises(OSError):
            model_bench.read_trace(CASES / "model_hop_absent.dat")


class Sleep(unittest.TestCase):
    def trace(self, folder, samples, sleep_us=2.0, wake_us=3.0):
        path = Path(folder) / "relock.dat"
        lines = [f"# sleep_us {sleep_us:.3f} wake_us {wake_us:.3f} channel 915"]
        lines += [f"{moment:.4f} {frequency:.3f} 0.35" for moment, frequency in samples]
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_relock_known_answer(self):
        print("model bench: relock after a sleep")
        samples = [(0.5, 915.5e6), (1.0, 915e6), (2.0, 915e6), (3.5, 915.4e6), (4.0, 914.98e6),
                   (5.0, 915.005e6), (6.0, 915e6)]
        with tempfile.TemporaryDirectory() as folder:
            relocked, window = model_bench.relock_figures(self.trace(folder, samples))
        self.assertAlmostEqual(relocked, 2.0)
        self.assertAlmostEqual(window, 3.0)

    def test_never_relocks(self):
        samples = [(1.0, 915e6), (2.0, 915e6), (4.0, 915e6), (6.0, 915.02e6)]
        with tempfile.TemporaryDirectory() as folder:
            relocked, window = model_bench.relock_figures(self.trace(folder, samples))
        self.assertIsNone(relocked)
        self.assertAlmostEqual(window, 3.0)

    def test_unlocked_sleep_or_bad_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                model_bench.relock_figures(self.trace(folder, [(1.0, 915.5e6), (2.0, 915.5e6), (4.0, 915e6)]))
            with self.assertRaises(ValueError):
                model_bench.relock_figures(self.trace(folder, [(1.0, 915e6), (4.0, 915e6)], wake_us=1.0))
            path = Path(folder) / "hop.dat"
            path.write_text("# hop_us 2.000 channel 915\n1.0 915e6 0.35\n3.0 915e6 0.35\n")
            with self.assertRaises(ValueError):
                model_bench.relock_figures(path)
            path.write_text("# sleep_us two wake_us 3 channel 915\n1.0 915e6 0.35\n")
            with self.assertRaises(ValueError):
                model_bench.read_trace(path)

    def test_sleep_current_takes_the_larger_magnitude_with_its_sign(self):
        print("model bench: sleep current from the power-down cases")
        for currents, expected in (([0.12, -0.31], -0.31e-9), ([-0.31, 0.12], -0.31e-9), ([0.05, 0.2], 0.2e-9)):
            with self.subTest(currents=currents):
                self.assertAlmostEqual(model_bench.sleep_current(currents), expected, places=15)
        with self.assertRaises(ValueError):
            model_bench.sleep_current([])

    def test_leakage_deck_takes_the_signoff_netlist_and_the_mode(self):
        template = "title\n.include ../spice/charge_path.spice\n.param vout=0.35\n.param mode=0\n.end\n"
        deck = model_bench.leakage_deck("/h.lib", "/n.spice", template, 1)
        self.assertIn(f".include /h.lib\n.include /n.spice\n.include {ROOT}/spice/charge_path.spice\n", deck)
        self.assertIn(".param mode=1\n", deck)
        self.assertIn(".param vout=0.35\n", deck)
        self.assertNotIn("../spice/charge_path.spice", deck)
        with self.assertRaises(ValueError):
            model_bench.leakage_deck("/h.lib", "/n.spice", "title\n.param mode=0\n.end\n", 0)

    def test_leakage_testbench_has_its_lines(self):
        deck = model_bench.leakage_deck("/h.lib", "/n.spice", model_bench.LEAKAGE_DECK.read_text(), 0)
        for name in model_bench.SLEEP_MEASURES:
            self.assertIn(f".meas tran {name} ", deck)


class Command(unittest.TestCase):
    def test_fails_outside_signoff(self):
        print("model bench: command without its environment")
        environment = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
        result = subprocess.run([sys.executable, str(ROOT / "bench" / "model" / "model_bench.py"), "--jobs", "2"],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("charge_error_pct", result.stdout)


if __name__ == "__main__":
    unittest.main()
