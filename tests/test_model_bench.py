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


def measures(i_up=20e-6, i_dn=19e-6, up_delay=100 * PS, dn_delay=110 * PS, later_width=500 * PS, leak=5e-12):
    """Measures of an ideal run: REF and FB edges exactly as planned, UP and DN
    rising after their own delays and the later pulse later_width long."""
    values = {"i_up": i_up, "i_dn": -i_dn, "i_leak": leak}
    for name, phase, start in model_bench.COMPARES:
        ref, fb = (moment * NS for moment in model_bench.edges_of(phase, start))
        values[f"ref_{name}"], values[f"phase_{name}"] = ref, fb - ref
        values[f"q_{name}"] = 20e-6 * (fb - ref)
        if abs(phase) < 10:
            values[f"up_delay_{name}"], values[f"dn_delay_{name}"] = up_delay, dn_delay
            values[f"width_{name}"] = later_width
    return values


def log_of(values):
    return "\n".join(f"{name:<20}=  {value:.6e}" for name, value in values.items()) + "\n"


class Deck(unittest.TestCase):
    def test_edges_follow_the_sign(self):
        print("model bench: deck edges")
        self.assertEqual(model_bench.edges_of(0.5, 300.0), (300.0, 300.5))
        self.assertEqual(model_bench.edges_of(-0.5, 800.0), (800.5, 800.0))

    def test_deck_includes_the_netlist_and_measures_every_compare(self):
        text = model_bench.deck("/run/header.spice", "/run/cells.spice")
        self.assertTrue(text.splitlines()[0].startswith("model bench"))
        self.assertIn(".include /run/cells.spice", text)
        self.assertIn(".include /run/header.spice", text)
        self.assertIn("charge_path.spice", text)
        self.assertIn("300n 0 300.2n {vdd}", text)
        self.assertIn("300.5n 0 300.7n {vdd}", text)
        self.assertIn(".meas tran q_p500ps integ i(vprobe) from=299n to=600.5n", text)
        self.assertIn(".meas tran q_m200ns integ i(vprobe) from=2999n to=3500n", text)
        for name in model_bench.expected_measures():
            self.assertIn(f".meas tran {name} ", text)

    def test_reset_delay_is_the_later_pulse(self):
        text = model_bench.deck("/run/header.spice", "/run/cells.spice")
        self.assertIn(".meas tran width_p500ps trig v(xdut.dn) val={vdd/2} rise=1 td=299n", text)
        self.assertIn(".meas tran width_m500ps trig v(xdut.up) val={vdd/2} rise=1 td=799n", text)
        self.assertIn("targ v(xdut.dn) val={vdd/2} fall=1 td=299n", text)


class Measures(unittest.TestCase):
    def test_reads_every_measure(self):
        print("model bench: measures")
        values = measures()
        read = model_bench.parse_measures(log_of(values), model_bench.expected_measures())
        self.assertEqual(set(read), set(values))
        self.assertAlmostEqual(read["i_dn"], -19e-6, delta=1e-12)

    def test_missing_or_repeated_measure_fails(self):
        values = measures()
        del values["q_p5ns"]
        with self.assertRaises(ValueError):
            model_bench.parse_measures(log_of(values), model_bench.expected_measures())
        text = log_of(measures()) + "q_p5ns = 1e-13\n"
        with self.assertRaises(ValueError):
            model_bench.parse_measures(text, model_bench.expected_measures())

    def test_failed_run_fails(self):
        text = (CASES / "model_compares_failed.log").read_text()
        with self.assertRaises(ValueError):
            model_bench.parse_measures(text, ["ref_p500ps", "fb_p500ps"])

    def test_garbled_value_fails(self):
        text = log_of(measures()).replace("i_leak              =  5.000000e-12", "i_leak = nan")
        with self.assertRaises(ValueError):
            model_bench.parse_measures(text, model_bench.expected_measures())


class Parameters(unittest.TestCase):
    def test_known_answer(self):
        print("model bench: parameters")
        parameters, compares = model_bench.take_parameters(measures())
        self.assertAlmostEqual(parameters["I_UP"], 20e-6)
        self.assertAlmostEqual(parameters["I_DN"], 19e-6)
        self.assertAlmostEqual(parameters["T_RESET"] / PS, 500, places=3)
        self.assertAlmostEqual(parameters["T_SKEW"] / PS, 10, places=3)
        self.assertAlmostEqual(parameters["I_LEAK"], 5e-12)
        self.assertAlmostEqual(compares[0]["phase"] / PS, 500, places=3)
        self.assertAlmostEqual(compares[1]["phase"] / PS, -500, places=3)
        self.assertAlmostEqual(compares[0]["start"] / NS, 299)
        self.assertAlmostEqual(compares[0]["stop"] / NS, 600.5)

    def test_skew_sign_follows_dn(self):
        parameters, _ = model_bench.take_parameters(measures(up_delay=120 * PS, dn_delay=100 * PS))
        self.assertAlmostEqual(parameters["T_SKEW"] / PS, -20, places=3)

    def test_swapped_edges_fail(self):
        values = measures()
        values["phase_p5ns"] = -values["phase_p5ns"]
        with self.assertRaises(ValueError):
            model_bench.take_parameters(values)

    def test_phase_error_far_from_plan_fails(self):
        values = measures()
        values["phase_m500ps"] *= 2
        with self.assertRaises(ValueError):
            model_bench.take_parameters(values)

    def test_sink_current_of_the_wrong_sign_fails(self):
        values = measures()
        values["i_dn"] = 19e-6
        with self.assertRaises(ValueError):
            model_bench.take_parameters(values)


class Charges(unittest.TestCase):
    compares = [{"name": "p500ps", "phase": 500 * PS, "charge": 9 * FC},
                {"name": "m500ps", "phase": -500 * PS, "charge": -11 * FC},
                {"name": "p5ns", "phase": 5 * NS, "charge": 100 * FC}]

    def test_fixed_charge_closes_each_sign(self):
        print("model bench: charges")
        up, dn = model_bench.fixed_charges(self.compares, [10 * FC, -10 * FC, 100 * FC])
        self.assertAlmostEqual(up / FC, -1)
        self.assertAlmostEqual(dn / FC, -1)

    def test_worst_error_in_both_orders(self):
        model = [9 * FC, -11 * FC, 104 * FC]
        self.assertEqual(model_bench.worst_error(self.compares, model)[1], "p5ns")
        self.assertAlmostEqual(model_bench.worst_error(self.compares, model)[0], 4)
        model = [9.9 * FC, -11 * FC, 101 * FC]
        self.assertEqual(model_bench.worst_error(self.compares, model)[1], "p500ps")
        self.assertAlmostEqual(model_bench.worst_error(self.compares, model)[0], 10)

    def test_ideal_error_takes_the_worse_sign(self):
        self.assertAlmostEqual(model_bench.ideal_error(self.compares, [9 * FC, -10.5 * FC, 0]), 10)
        self.assertAlmostEqual(model_bench.ideal_error(self.compares, [10.5 * FC, -9 * FC, 0]), 10)

    def test_ideal_error_catches_a_factor_of_two_and_a_sign(self):
        self.assertAlmostEqual(model_bench.ideal_error(self.compares, [20 * FC, -10 * FC, 0]), 100)
        self.assertAlmostEqual(model_bench.ideal_error(self.compares, [10 * FC, 10 * FC, 0]), 200)

    def test_model_output_needs_every_compare(self):
        text = "compare 1 charge = 1.0e-14\ncompare 2 charge = -1.0e-14\ncompares = 2\n"
        self.assertEqual(model_bench.parse_model_charges(text, 2), [1e-14, -1e-14])
        with self.assertRaises(ValueError):
            model_bench.parse_model_charges(text, 3)
        with self.assertRaises(ValueError):
            model_bench.parse_model_charges(text.replace("-1.0e-14", "minus ten"), 2)


class CompareModel(unittest.TestCase):
    """The SystemVerilog model itself, in Icarus, on two compares with a known charge."""

    def run_model(self, parameters):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "stimulus.txt").write_text("300 300.5 299 600.5\n800.5 800 799 1100.5\n")
            sources = [ROOT / "bench" / "model" / "compare_tb.sv", ROOT / "model" / "compare_model.sv"]
            text = model_bench.icarus(folder, "compare_tb", sources, parameters, "test",
                                      [f"+stimulus={folder / 'stimulus.txt'}"])
            return model_bench.parse_model_charges(text, 2)

    def test_current_terms(self):
        print("model bench: compare model in Icarus")
        plus, minus = self.run_model({"I_UP": 20e-6, "I_DN": 10e-6, "T_RESET": 400e-12, "T_SKEW": 0.0})
        self.assertAlmostEqual(plus / FC, 20 * 0.5 + (20 - 10) * 0.4, places=6)
        self.assertAlmostEqual(minus / FC, -10 * 0.5 + (20 - 10) * 0.4, places=6)

    def test_skew_fixed_charge_and_leakage(self):
        parameters = {"I_UP": 20e-6, "I_DN": 20e-6, "T_RESET": 400e-12, "T_SKEW": -50e-12,
                      "Q_FIXED_UP": 1e-15, "Q_FIXED_DN": -2e-15, "I_LEAK": 1e-9}
        plus, minus = self.run_model(parameters)
        self.assertAlmostEqual(plus / FC, 20 * 0.45 + 1 + 301.5 * 1e-3, places=6)
        self.assertAlmostEqual(minus / FC, -20 * 0.55 - 2 + 301.5 * 1e-3, places=6)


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


class Command(unittest.TestCase):
    def test_fails_outside_signoff(self):
        print("model bench: command without its environment")
        environment = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
        result = subprocess.run([sys.executable, str(ROOT / "bench" / "model" / "model_bench.py")],
                                env=environment, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("charge_error_pct", result.stdout)


if __name__ == "__main__":
    unittest.main()
