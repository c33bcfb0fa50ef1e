#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_report_figures.py    worst arc errors, kit median and crosscheck rows
# ----------------------------------------------------------------------------
import contextlib
import importlib.machinery
import importlib.util
import io
import os
import pathlib
import tempfile
import unittest

SCRIPT = pathlib.Path(__file__).resolve().parents[2] / "scripts" / "report-figures"
loader = importlib.machinery.SourceFileLoader("report_figures", str(SCRIPT))
spec = importlib.util.spec_from_loader("report_figures", loader)
report_figures = importlib.util.module_from_spec(spec)
loader.exec_module(report_figures)


def item(name, table, ngspice):
    return {"name": name, "status": "pass", "table_ps": table, "ngspice_ps": ngspice}


def report(items, figures=None):
    return {"verdict": "OPEN", "checks": {"arcs": {"items": items}},
            "figures": {"kit_median_error_tt_027C_1v80_plain_pct": 9.7} if figures is None else figures}


class ArcError(unittest.TestCase):

    # 1 ps on 100 ps: the 5 ps bound wins
    def test_percent_bound(self):
        ratio, percent, error = report_figures.arc_error(item("c/k/delay/A-Y/rise", 101.0, [100.0]))
        self.assertAlmostEqual(error, 1.0)
        self.assertAlmostEqual(percent, 1.0)
        self.assertAlmostEqual(ratio, 0.2)

    # 1 ps on 10 ps: the 2 ps floor wins
    def test_floor_bound(self):
        ratio, percent, error = report_figures.arc_error(item("c/k/delay/A-Y/rise", 11.0, [10.0]))
        self.assertAlmostEqual(percent, 10.0)
        self.assertAlmostEqual(ratio, 0.5)

    def test_largest_of_two_runs(self):
        ratio, percent, error = report_figures.arc_error(item("c/k/slew/A-Y/fall", 100.0, [99.0, 103.0]))
        self.assertAlmostEqual(error, 3.0)

    def test_missing_values_fail(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.arc_error({"name": "c/k/delay/A-Y/rise", "table_ps": 1.0})

    def test_garbled_value_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.arc_error(item("c/k/delay/A-Y/rise", 1.0, ["1.0"]))

    def test_zero_reference_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.arc_error(item("c/k/delay/A-Y/rise", 1.0, [0.0]))


class WorstArcs(unittest.TestCase):

    def check_worst(self, items):
        worst = report_figures.worst_arcs(report(items))
        self.assertEqual(worst["k"][3], "c/k/delay/A-Y/fall")
        self.assertEqual(worst["k"][5], 2)

    def test_worst_second(self):
        self.check_worst([item("c/k/delay/A-Y/rise", 101.0, [100.0]),
                          item("c/k/delay/A-Y/fall", 104.0, [100.0])])

    def test_worst_first(self):
        self.check_worst([item("c/k/delay/A-Y/fall", 104.0, [100.0]),
                          item("c/k/delay/A-Y/rise", 101.0, [100.0])])

    def test_corners_apart(self):
        worst = report_figures.worst_arcs(report([item("c/k/delay/A-Y/rise", 101.0, [100.0]),
                                                  item("c/m/delay/A-Y/rise", 130.0, [100.0])]))
        self.assertAlmostEqual(worst["k"][1], 1.0)
        self.assertAlmostEqual(worst["m"][1], 30.0)

    def test_other_items_left_out(self):
        items = [{"name": "c/k/leakage/A", "status": "pass"}, item("c/k/slew/A-Y/rise", 101.0, [100.0])]
        self.assertEqual(report_figures.worst_arcs(report(items))["k"][5], 1)

    def test_no_arcs_check_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_arcs({"checks": {}})

    def test_no_delay_item_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_arcs(report([{"name": "c/k/leakage/A", "status": "pass"}]))


class WorstBetweenPoints(unittest.TestCase):

    def test_worst_between_second(self):
        items = [item("c/k/delay/A-Y/rise", 110.0, [100.0]), item("c/k/delay/A-Y/rise/between", 101.0, [100.0]),
                 item("c/k/slew/A-Y/fall/between", 103.0, [100.0])]
        worst = report_figures.worst_arcs(report(items), between_points=True)
        self.assertEqual(worst["k"][3], "c/k/slew/A-Y/fall/between")
        self.assertEqual(worst["k"][5], 2)

    def test_worst_between_first(self):
        items = [item("c/k/slew/A-Y/fall/between", 103.0, [100.0]), item("c/k/delay/A-Y/rise/between", 101.0, [100.0]),
                 item("c/k/delay/A-Y/rise", 110.0, [100.0])]
        self.assertEqual(report_figures.worst_arcs(report(items), between_points=True)["k"][3],
                         "c/k/slew/A-Y/fall/between")

    def test_no_item_between_points_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_arcs(report([item("c/k/delay/A-Y/rise", 101.0, [100.0])]), between_points=True)

    def test_one_cell_in_both_orders(self):
        first = item("c/k/delay/A-Y/rise/between", 101.0, [100.0])
        other = item("d/k/delay/A-Y/rise/between", 104.0, [100.0])
        for items in ([first, other], [other, first]):
            worst = report_figures.worst_arcs(report(items), between_points=True, cell="c")
            self.assertEqual(worst["k"][3], "c/k/delay/A-Y/rise/between")
            self.assertEqual(worst["k"][5], 1)

    def test_cell_without_an_item_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_arcs(report([item("d/k/delay/A-Y/rise/between", 101.0, [100.0])]),
                                      between_points=True, cell="c")


class KitMedians(unittest.TestCase):

    def test_median_read(self):
        self.assertEqual(report_figures.kit_medians(report([]))["kit_median_error_tt_027C_1v80_plain_pct"], 9.7)

    def test_missing_median_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.kit_medians(report([], figures={"other": 1.0}))

    def test_garbled_figures_fail(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.kit_medians(report([], figures=[]))


def row(figure, corner, error, status="pass", note="", bound=10):
    line = (f"crosscheck {figure} sky130_fd_sc_hd__lpflow_clkinvkapwr_4 {corner} state !A: liberty 1 ngspice 1 "
            f"error {error:.3f}% bound {bound}% {status}")
    return line + (f" ({note})" if note else "") + "\n"


class WorstCrosschecks(unittest.TestCase):

    def test_worst_second(self):
        worst = report_figures.worst_crosschecks([row("leakage", "k", 0.1), row("leakage", "k", 0.3)])
        self.assertAlmostEqual(worst[("leakage", "k", 10.0)][0], 0.3)
        self.assertEqual(worst[("leakage", "k", 10.0)][5], 2)

    def test_worst_first(self):
        worst = report_figures.worst_crosschecks([row("leakage", "k", 0.3), row("leakage", "k", 0.1)])
        self.assertAlmostEqual(worst[("leakage", "k", 10.0)][0], 0.3)
        self.assertEqual(worst[("leakage", "k", 10.0)][5], 2)

    def test_figures_and_corners_apart(self):
        worst = report_figures.worst_crosschecks([row("leakage", "k", 0.3), row("energy", "k", 0.2),
                                                  row("leakage", "m", 0.1)])
        self.assertEqual(len(worst), 3)

    def test_bounds_apart(self):
        worst = report_figures.worst_crosschecks([row("leakage", "k", 0.3), row("leakage", "k", 0.2, bound=5)])
        self.assertEqual(len(worst), 2)
        self.assertAlmostEqual(worst[("leakage", "k", 10.0)][0], 0.3)
        self.assertAlmostEqual(worst[("leakage", "k", 5.0)][0], 0.2)

    def test_note_and_failure_kept(self):
        worst = report_figures.worst_crosschecks([row("leakage", "k", 12.0, "FAIL", "off devices give 67%")])
        self.assertEqual(worst[("leakage", "k", 10.0)][4], "FAIL")
        self.assertEqual(worst[("leakage", "k", 10.0)][6], "off devices give 67%")

    def test_failed_row_before_a_larger_passed_error(self):
        for rows in ([row("leakage", "k", 12.0, "FAIL"), row("leakage", "k", 14.0)],
                     [row("leakage", "k", 14.0), row("leakage", "k", 12.0, "FAIL")]):
            worst = report_figures.worst_crosschecks(rows)
            self.assertEqual(worst[("leakage", "k", 10.0)][4], "FAIL")
            self.assertAlmostEqual(worst[("leakage", "k", 10.0)][0], 12.0)

    def test_constraint_rows_read(self):
        line = ("crosscheck constraint sky130_fd_sc_hd__lpflow_inputisolatch_1 k D setup_falling rise_constraint "
                "at 0.5 ns, 0.5 ns -5 ps: liberty -0.0124837 ngspice -0.0174837 error 0.000% bound 0% pass (lost)\n")
        worst = report_figures.worst_crosschecks([line, line.replace("pass (lost)", "FAIL (held)")])
        self.assertEqual(worst[("constraint", "k", 0.0)][4], "FAIL")
        self.assertEqual(worst[("constraint", "k", 0.0)][5], 2)

    def test_verdict_lines_pass_over(self):
        lines = [row("energy", "k", 0.2), "crosscheck: 1 of 1 rows passed, PASS\n"]
        self.assertEqual(len(report_figures.worst_crosschecks(lines)), 1)

    def test_garbled_line_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_crosschecks([row("energy", "k", 0.2).replace("error", "err")])

    def test_no_row_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_crosschecks(["crosscheck: 0 of 0 rows passed, PASS\n"])


def range_line(model, quantity, value, device, corner="tt_125C_1v80_rbb0v35", status="pass",
               cell="sky130_fd_sc_hd__lpflow_inputisolatch_1"):
    return (f"range worst {cell} {corner} {model} {quantity}: {value:+.3f} V ({device}, !D&SLEEP_B&!Q) "
            f"limit -1.950 V {status}\n")


def range_corner(corner="tt_125C_1v80_rbb0v35", nfet=-1.9):
    return [range_line("sky130_fd_pr__nfet_01v8", "VBS least", nfet, "X6", corner),
            range_line("sky130_fd_pr__pfet_01v8_hvt", "VBS greatest", 1.8, "X3", corner),
            range_line("sky130_fd_pr__pfet_01v8_hvt", "VDS", 1.8, "X1", corner)]


class WorstRanges(unittest.TestCase):

    def test_least_nfet_vbs_second(self):
        lines = range_corner() + [range_line("sky130_fd_pr__special_nfet_01v8", "VBS least", -1.913, "X5")]
        worst = report_figures.worst_ranges(lines)
        self.assertEqual(worst[("sky130_fd_sc_hd__lpflow_inputisolatch_1", "tt_125C_1v80_rbb0v35")]["nfet_vbs"],
                         (-1.913, "X5", True))

    def test_least_nfet_vbs_first(self):
        lines = [range_line("sky130_fd_pr__special_nfet_01v8", "VBS least", -1.913, "X5")] + range_corner()
        worst = report_figures.worst_ranges(lines)
        self.assertEqual(worst[("sky130_fd_sc_hd__lpflow_inputisolatch_1", "tt_125C_1v80_rbb0v35")]["nfet_vbs"][1],
                         "X5")

    def test_greatest_vds_in_both_orders(self):
        larger = range_line("sky130_fd_pr__nfet_01v8", "VDS", 1.916, "X9")
        for lines in (range_corner() + [larger], [larger] + range_corner()):
            worst = report_figures.worst_ranges(lines)
            self.assertEqual(worst[("sky130_fd_sc_hd__lpflow_inputisolatch_1", "tt_125C_1v80_rbb0v35")]["vds"][0],
                             1.916)

    def test_greatest_vbs_of_an_nfet_is_not_the_pfet_figure(self):
        lines = range_corner() + [range_line("sky130_fd_pr__nfet_01v8", "VBS greatest", 1.9, "X2")]
        worst = report_figures.worst_ranges(lines)
        self.assertEqual(worst[("sky130_fd_sc_hd__lpflow_inputisolatch_1", "tt_125C_1v80_rbb0v35")]["pfet_vbs"][0],
                         1.8)

    def test_miss_kept(self):
        lines = range_corner()[1:] + [range_line("sky130_fd_pr__nfet_01v8", "VBS least", -2.186, "X5",
                                                 status="MISS")]
        worst = report_figures.worst_ranges(lines)
        self.assertFalse(worst[("sky130_fd_sc_hd__lpflow_inputisolatch_1", "tt_125C_1v80_rbb0v35")]["nfet_vbs"][2])

    def test_garbled_line_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_ranges([range_corner()[0].replace(" V (", " (")])

    def test_missing_quantity_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_ranges(range_corner()[:2])

    def test_no_line_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_ranges(["range sky130_fd_sc_hd__lpflow_inputisolatch_1: 0 devices, PASS\n"])

    def test_garbled_corner_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_ranges(range_corner("tt_125C_1v80_rbb0v3"))

    def test_setting_at_one_temperature_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "range.txt")
            with open(path, "w") as stream:
                stream.writelines(range_corner())
            with self.assertRaises(report_figures.ReportError), contextlib.redirect_stdout(io.StringIO()):
                report_figures.print_ranges([path])

    def test_setting_at_both_temperatures_prints_one_row(self):
        printed = io.StringIO()
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "range.txt")
            with open(path, "w") as stream:
                stream.writelines(range_corner() + range_corner("tt_027C_1v80_rbb0v35", nfet=-1.865))
            with contextlib.redirect_stdout(printed):
                report_figures.print_ranges([path])
        rows = [line for line in printed.getvalue().splitlines() if line.startswith("| lpflow_")]
        self.assertEqual(len(rows), 1)
        self.assertIn("| 0.35 | \u22121.865 (X6) |", rows[0])


def playback(corner, error, bound, charge, status="pass", cell="sky130_fd_sc_hd__lpflow_clkinvkapwr_4"):
    return (f"playback {cell} {corner} A>Y fall: 156 vectors, worst delay error {error:+.4g} ps "
            f"(1.500% of 40 ps, bound {bound:g} ps) at slew 1.5 load 0.0005, worst charge error {charge:.3f}% "
            f"(bound 2%) at slew 0.01 load 0.0005, {status}\n")


class WorstPlayback(unittest.TestCase):

    # 1 ps against a 2 ps bound outweighs 20 ps against 60 ps
    def test_worst_share_second(self):
        worst = report_figures.worst_playback([playback("k", 20.0, 60.0, 1.1), playback("k", 1.0, 2.0, 1.3)])
        self.assertAlmostEqual(worst["k"]["delay"][0], 0.5)
        self.assertAlmostEqual(worst["k"]["charge"][0], 1.3)
        self.assertEqual(worst["k"]["vectors"], 312)

    def test_worst_share_first(self):
        worst = report_figures.worst_playback([playback("k", 1.0, 2.0, 1.3), playback("k", 20.0, 60.0, 1.1)])
        self.assertAlmostEqual(worst["k"]["delay"][1], 1.0)
        self.assertAlmostEqual(worst["k"]["charge"][0], 1.3)

    def test_early_error_counts_by_size(self):
        worst = report_figures.worst_playback([playback("k", 0.5, 2.0, 1.0), playback("k", -1.5, 2.0, 1.0)])
        self.assertAlmostEqual(worst["k"]["delay"][1], -1.5)

    def test_failure_kept(self):
        worst = report_figures.worst_playback([playback("k", 3.0, 2.0, 1.0, "1 of 156 missed, FAIL")])
        self.assertEqual(worst["k"]["status"], "FAIL")

    def test_receiver_rows_of_a_kept_group_pass_over(self):
        lines = [playback("k", 1.0, 2.0, 1.0),
                 "receiver c k A rise through 5 kohm from 0.01 ns: pin slew 0.0111209, C1 0.000881681, "
                 "C2 0.000866619 (library units); "
                 "delay model 4.149 ps transistor 4.27 ps error 2.841%; 50%-to-90% model 8.254 ps transistor "
                 "8.217 ps error 0.450%; bound 3%, pass"]
        self.assertEqual(report_figures.worst_playback(lines)["k"]["vectors"], 156)

    def test_garbled_receiver_row_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_playback([playback("k", 1.0, 2.0, 1.0), "receiver c k A sideways: pin slew 0.01"])

    def test_verdict_and_left_out_lines_pass_over(self):
        lines = [playback("k", 1.0, 2.0, 1.0),
                 "receiver sky130_fd_sc_hd__lpflow_clkinvkapwr_4 k A ccs:x/*: left out of the library, as the pending "
                 "list says\n",
                 "playback sky130_fd_sc_hd__lpflow_clkinvkapwr_4: 156 vectors, 0 missed; 0 receiver rows, 0 failed; PASS\n"]
        self.assertEqual(len(report_figures.worst_playback(lines)), 1)

    def test_garbled_line_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_playback([playback("k", 1.0, 2.0, 1.0).replace("worst charge", "charge")])

    def test_no_row_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_playback([])


def left_out(corner, rise_delay, rise_tail, fall_delay, fall_tail, cell="sky130_fd_sc_hd__lpflow_clkbufkapwr_1",
             rise_drive="15 kohm from 0.01 ns", fall_drive="5 kohm from 0.242351 ns"):
    return (f"flowell: {cell} pin A receiver capacitance left out at {corner}: rise through {rise_drive}: "
            f"delay {rise_delay:.2f}%, 50%-to-90% time {rise_tail:.2f}%; fall through {fall_drive}: "
            f"delay {fall_delay:.2f}%, 50%-to-90% time {fall_tail:.2f}% (bound 3%)\n")


UNREAD = ("flowell: c pin A receiver capacitance left out at k: rise through 2 kohm from 0.01 ns: cell c pin A "
          "corner k receiver_capacitance1_rise: slew 0.0099 lies outside the index 0.01 to 1.5, so C1 and C2 can't "
          "be read at the pin's 20%-to-80% time (bound 3%)\n")


class WorstReceivers(unittest.TestCase):

    def test_worst_of_both_edges_and_cells(self):
        corners, _ = report_figures.worst_receivers([left_out("k", 1.5, 11.6, 3.0, 4.1),
                                                     left_out("k", 0.4, 3.5, 2.0, 23.1, "m")])
        self.assertEqual(corners["k"]["pins"], 2)
        self.assertEqual(corners["k"]["rows"], 4)
        self.assertEqual(corners["k"]["delay"], (3.0, "lpflow_clkbufkapwr_1 A fall 5 kohm 0.242351 ns"))
        self.assertEqual(corners["k"]["tail"], (23.1, "m A fall 5 kohm 0.242351 ns"))

    def test_order_does_not_matter(self):
        corners, _ = report_figures.worst_receivers([left_out("k", 0.4, 3.5, 2.0, 23.1, "m"),
                                                     left_out("k", 1.5, 11.6, 3.0, 4.1)])
        self.assertEqual(corners["k"]["delay"][0], 3.0)
        self.assertEqual(corners["k"]["tail"][0], 23.1)

    def test_worst_of_each_drive_over_corners_in_both_orders(self):
        lines = [left_out("k", 1.5, 11.6, 3.0, 4.1), left_out("n", 4.5, 10.6, 3.5, 2.1)]
        for ordered in (lines, lines[::-1]):
            _, drives = report_figures.worst_receivers(ordered)
            self.assertEqual(sorted(drives), [(5.0, 0.242351), (15.0, 0.01)])
            self.assertEqual(drives[(15.0, 0.01)]["rows"], 2)
            self.assertEqual(drives[(15.0, 0.01)]["delay"], (4.5, "lpflow_clkbufkapwr_1 A rise at n"))
            self.assertEqual(drives[(15.0, 0.01)]["tail"], (11.6, "lpflow_clkbufkapwr_1 A rise at k"))
            self.assertEqual(drives[(5.0, 0.242351)]["tail"], (4.1, "lpflow_clkbufkapwr_1 A fall at k"))

    def test_one_edge_alone_is_read(self):
        line = ("flowell: c pin A receiver capacitance left out at k: rise through 2 kohm from 0.01 ns: delay 0.40%, "
                "50%-to-90% time 3.48% (bound 3%)\n")
        corners, _ = report_figures.worst_receivers([line])
        self.assertEqual(corners["k"]["tail"][0], 3.48)

    def test_row_not_compared_is_counted_without_figures(self):
        corners, drives = report_figures.worst_receivers([UNREAD, left_out("k", 1.0, 2.0, 1.0, 2.0)])
        self.assertEqual(corners["k"]["unread"], 1)
        self.assertEqual(corners["k"]["rows"], 2)
        self.assertEqual(drives[(2.0, 0.01)]["unread"], 1)
        self.assertEqual(drives[(2.0, 0.01)]["rows"], 0)
        self.assertEqual(drives[(2.0, 0.01)]["delay"], (0.0, ""))

    def test_other_lines_pass_over(self):
        lines = ["flowell: c done, 0 blocks simulated\n", left_out("k", 1.0, 2.0, 1.0, 2.0)]
        self.assertEqual(len(report_figures.worst_receivers(lines)[0]), 1)

    def test_garbled_figure_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_receivers([left_out("k", 1.0, 2.0, 1.0, 2.0).replace("delay 1.00%", "delay x")])
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_receivers([UNREAD.replace("can't be read", "was lost")])

    def test_row_without_its_drive_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_receivers([left_out("k", 1.0, 2.0, 1.0, 2.0).replace("through 15 kohm from 0.01 ns",
                                                                                      "")])

    def test_no_line_fails(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.worst_receivers(["flowell: c done\n"])


LIBRARY = """library (x) {
  cell (c) {
    pin (Y) {
      timing () {
        cell_rise (t) {
          values ("1.0, 2.0");
        }
      }
      internal_power () {
        rise_power (p) {
          values ("0.5, 0.25");
        }
      }
    }
  }
}
"""


VECTORS = """library (x) {
  cell (c) {
    pin (Y) {
      timing () {
        output_current_rise () {
          vector (ccs) {
            index_3 ("0.1, 0.2");
            values ("1e-3, 2e-3");
          }
          vector (ccs) {
            index_3 ("0.5");
            values ("4e-3");
          }
        }
      }
    }
  }
}
"""


class CompareLibraries(unittest.TestCase):

    def compare(self, old, new):
        return report_figures.compare_libraries(old, new, "x.lib")

    def test_equal_libraries_differ_nowhere(self):
        worst, differing, count, resampled = self.compare(LIBRARY, LIBRARY)
        self.assertEqual((differing, resampled), (0, 0))
        self.assertEqual(worst["other"], (0.0, 0))

    def test_timing_value_counts_apart_from_internal_power(self):
        worst, differing, _, _ = self.compare(LIBRARY, LIBRARY.replace("2.0", "2.002"))
        self.assertEqual(differing, 1)
        self.assertAlmostEqual(worst["other"][0], 0.0998, places=3)
        self.assertEqual(worst["internal_power"], (0.0, 0))

    def test_worst_of_unequal_values_either_way(self):
        first = LIBRARY.replace("1.0, 2.0", "1.01, 2.0")
        second = LIBRARY.replace("1.0, 2.0", "1.0, 2.04")
        self.assertEqual(self.compare(LIBRARY, first)[0]["other"][1], 6)
        self.assertAlmostEqual(self.compare(LIBRARY, second)[0]["other"][0], 1.9608, places=3)
        both = LIBRARY.replace("1.0, 2.0", "1.01, 2.04")
        self.assertAlmostEqual(self.compare(LIBRARY, both)[0]["other"][0], 1.9608, places=3)
        reverse = LIBRARY.replace("1.0, 2.0", "1.04, 2.01")
        self.assertAlmostEqual(self.compare(LIBRARY, reverse)[0]["other"][0], 3.8462, places=3)

    def test_internal_power_value_counts_apart(self):
        worst, _, _, _ = self.compare(LIBRARY, LIBRARY.replace("0.25", "0.3"))
        self.assertAlmostEqual(worst["internal_power"][0], 10.0)
        self.assertEqual(worst["internal_power"][1], 11)
        self.assertEqual(worst["other"], (0.0, 0))

    def test_value_missing_fails(self):
        with self.assertRaises(report_figures.ReportError):
            self.compare(LIBRARY, LIBRARY.replace("1.0, 2.0", "1.0"))

    def test_vector_with_other_time_points_is_counted_apart(self):
        old = VECTORS
        new = VECTORS.replace('index_3 ("0.1, 0.2")', 'index_3 ("0.1, 0.25, 0.3")').replace(
            'values ("1e-3, 2e-3")', 'values ("1e-3, 5e-3, 1e-4")')
        worst, differing, count, resampled = self.compare(old, new)
        self.assertEqual((differing, resampled), (0, 1))
        self.assertEqual(count, 2)

    def test_vector_with_the_same_time_points_is_compared(self):
        new = VECTORS.replace('values ("1e-3, 2e-3")', 'values ("1e-3, 2.1e-3")')
        worst, differing, count, resampled = self.compare(VECTORS, new)
        self.assertEqual((differing, resampled), (1, 0))
        self.assertAlmostEqual(worst["other"][0], 4.7619, places=3)

    def test_internal_power_row_scales_its_difference(self):
        new = LIBRARY.replace("0.5, 0.25", "0.5, 0.26")
        worst, _, _, _ = self.compare(LIBRARY, new)
        self.assertAlmostEqual(worst["internal_power"][0], 2.0)

    def test_line_missing_fails(self):
        with self.assertRaises(report_figures.ReportError):
            self.compare(LIBRARY, LIBRARY.replace('          values ("1.0, 2.0");\n', ""))

    def test_unclosed_group_fails(self):
        with self.assertRaises(report_figures.ReportError):
            self.compare(LIBRARY, LIBRARY.rstrip().rstrip("}"))

    def test_number_in_another_group_fails(self):
        moved = LIBRARY.replace("internal_power () {", "timing () {")
        with self.assertRaises(report_figures.ReportError):
            self.compare(LIBRARY, moved)


def timing_log(*points):
    return "\n".join(f"flowell POINT block={block} id={point} status=ok t_mid=1e-11 e_tail={energy}"
                     for block, point, energy in points) + "\nflowell DONE\n"


class CompareTails(unittest.TestCase):

    def test_no_tail_in_either_run(self):
        log = timing_log(("tt", "p0_rise", 0), ("tt", "p1_rise", 0))
        self.assertIsNone(report_figures.compare_tails(log, log, "x.log"))

    def test_median_and_worst_either_way(self):
        old = timing_log(("tt", "p0_rise", 1e-16), ("tt", "p1_rise", 2e-16), ("ss", "p0_rise", 4e-16))
        new = timing_log(("tt", "p0_rise", 1.01e-16), ("tt", "p1_rise", 1.9e-16), ("ss", "p0_rise", 4.08e-16))
        count, one_only, median, (worst, point) = report_figures.compare_tails(old, new, "x.log")
        self.assertEqual((count, one_only), (3, 0))
        self.assertAlmostEqual(median, 2.0)
        self.assertAlmostEqual(worst, 5.0)
        self.assertEqual(point, ("tt", "p1_rise"))
        count, one_only, median, (worst, point) = report_figures.compare_tails(new, old, "x.log")
        self.assertEqual(point, ("tt", "p1_rise"))

    def test_tail_in_one_run_only_is_counted(self):
        old = timing_log(("tt", "p0_rise", 1e-16), ("tt", "p1_rise", 0))
        new = timing_log(("tt", "p0_rise", 1e-16), ("tt", "p1_rise", 3e-17))
        self.assertEqual(report_figures.compare_tails(old, new, "x.log")[:2], (1, 1))

    def test_other_points_fail(self):
        with self.assertRaises(report_figures.ReportError):
            report_figures.compare_tails(timing_log(("tt", "p0_rise", 1e-16)),
                                         timing_log(("tt", "p9_rise", 1e-16)), "x.log")

    def test_failed_point_fails(self):
        failed = "flowell POINT block=tt id=p0_rise status=window window=1e-9 v_end=0.3\n"
        with self.assertRaises(report_figures.ReportError):
            report_figures.compare_tails(failed, failed, "x.log")

    def test_garbled_energy_fails(self):
        garbled = timing_log(("tt", "p0_rise", "1e-1x6"))
        with self.assertRaises(report_figures.ReportError):
            report_figures.compare_tails(garbled, garbled, "x.log")


if __name__ == "__main__":
    unittest.main()
