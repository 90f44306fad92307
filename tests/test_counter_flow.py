"""Tests of the counter flow's report parsing"""

import os
import sys
import tempfile
import unittest
from unittest import mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import counter_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TIMING = ("setup_slack_ns", "hold_slack_ns", "clk_to_div5_ns")


def case(name):
    return (CASES / name).read_text()


class RouteViolationsTest(unittest.TestCase):
    def test_last_count_of_a_clean_route(self):
        print("counter_flow: a route that ends clean reads 0, not the first 34")
        self.assertEqual(counter_flow.parse_violations(case("flow_route_clean.log")), 0)

    def test_last_count_is_taken_not_the_least(self):
        print("counter_flow: a route that ends with 6 left reads 6")
        self.assertEqual(counter_flow.parse_violations(case("flow_route_left.log")), 6)

    def test_garbled_count_fails(self):
        print("counter_flow: an unparsed violations line fails")
        with self.assertRaises(counter_flow.FlowError):
            counter_flow.parse_violations(case("flow_route_garbled.log"))

    def test_log_without_count_fails(self):
        print("counter_flow: a route log with no final count fails")
        with self.assertRaises(counter_flow.FlowError):
            counter_flow.parse_violations(case("flow_route_none.log"))
        with self.assertRaises(counter_flow.FlowError):
            counter_flow.parse_violations("")


class FlipFlopTest(unittest.TestCase):
    def test_counts_the_flow_report(self):
        print("counter_flow: 15 flip-flops in the synthesis report")
        self.assertEqual(counter_flow.parse_flip_flops(case("flow_synth_stat.txt")), 15)

    def test_sums_kinds_and_leaves_out_latches(self):
        print("counter_flow: 12 + 2 + 3 flip-flops of three kinds, 4 latches left out")
        self.assertEqual(counter_flow.parse_flip_flops(case("flow_synth_stat_mixed.txt")), 17)

    def test_report_without_cells_fails(self):
        print("counter_flow: a report without its cell table fails")
        with self.assertRaises(counter_flow.FlowError):
            counter_flow.parse_flip_flops(case("flow_synth_stat_notable.txt"))
        with self.assertRaises(counter_flow.FlowError):
            counter_flow.parse_flip_flops(case("flow_synth_stat_noflops.txt"))


class TimingTest(unittest.TestCase):
    def test_reads_each_figure(self):
        print("counter_flow: slow corner figures")
        figures = counter_flow.parse_figures(case("flow_timing_slow.log"), TIMING)
        self.assertEqual(figures, {"setup_slack_ns": 0.7165, "hold_slack_ns": 0.4218, "clk_to_div5_ns": 0.7835})

    def test_worst_corner_in_both_orders(self):
        print("counter_flow: worst setup is slow and worst hold is fast, in either order")
        slow = counter_flow.parse_figures(case("flow_timing_slow.log"), TIMING)
        fast = counter_flow.parse_figures(case("flow_timing_fast.log"), TIMING)
        for figures in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
            self.assertEqual(counter_flow.worst_over_corners(figures, "setup_slack_ns"), (0.7165, "slow"))
            self.assertEqual(counter_flow.worst_over_corners(figures, "hold_slack_ns"), (0.1785, "fast"))

    def test_negative_slack_is_worst(self):
        print("counter_flow: a negative slack wins over a larger positive one")
        figures = {"slow": {"hold_slack_ns": 0.3}, "fast": {"hold_slack_ns": -0.05}}
        self.assertEqual(counter_flow.worst_over_corners(figures, "hold_slack_ns"), (-0.05, "fast"))

    def test_bad_timing_logs_fail(self):
        for name in ("flow_timing_nohold.log", "flow_timing_unconstrained.log",
                     "flow_timing_garbled.log", "flow_timing_twice.log"):
            print(f"counter_flow: {name} fails")
            with self.assertRaises(counter_flow.FlowError):
                counter_flow.parse_figures(case(name), TIMING)

    def test_no_corner_fails(self):
        print("counter_flow: no corner timed fails")
        with self.assertRaises(counter_flow.FlowError):
            counter_flow.worst_over_corners({}, "setup_slack_ns")


class MissingLayoutTest(unittest.TestCase):
    def test_empty_work_folder_fails(self):
        print("counter_flow: timing an empty work folder fails")
        with tempfile.TemporaryDirectory() as work, mock.patch.dict(os.environ, {"FLOW_HOME": "/nonexistent"}):
            with self.assertRaises(counter_flow.FlowError):
                counter_flow.main(["--work", work, "--timing-only"])


if __name__ == "__main__":
    unittest.main()
