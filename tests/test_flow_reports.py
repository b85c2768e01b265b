import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow_reports  # noqa: E402

REPORT = """timing corner = slow
worst slack max 152.381
worst slack min -3.250
timing check_setup = clean
timing cells = 41000
timing flip_flops = 4551
timing core_area_um2 = 9810.5
"""


def test_worst_slack_takes_each_check_with_its_sign():
    assert flow_reports.worst_slack(REPORT, "max") == pytest.approx(152.381)
    assert flow_reports.worst_slack(REPORT, "min") == pytest.approx(-3.25)


def test_worst_slack_missing_twice_or_garbled_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack("worst slack max 1.0\n", "min")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack("worst slack max INF\n", "max")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack("worst slack max 15\n", "max")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack("worst slack max 152.38\n", "max")
    with pytest.raises(ValueError):
        flow_reports.worst_slack(REPORT, "setup")


def test_tagged_figures_and_a_repeated_name_fails():
    assert flow_reports.tagged(REPORT) == {"corner": "slow", "check_setup": "clean", "cells": "41000",
                                           "flip_flops": "4551", "core_area_um2": "9810.5"}
    with pytest.raises(flow_reports.ReportError):
        flow_reports.tagged("timing cells = 1\ntiming cells = 2\n")


def test_corner_figures_of_a_clean_report():
    assert flow_reports.corner_figures(REPORT, "slow") == {"setup": pytest.approx(152.381), "hold": pytest.approx(-3.25),
                                                           "cells": "41000", "flip_flops": "4551",
                                                           "core_area_um2": "9810.5"}


@pytest.mark.parametrize("text, corner", [(REPORT, "fast"),
                                          (REPORT.replace("check_setup = clean", "check_setup = unclean"), "slow"),
                                          (REPORT.replace("timing check_setup = clean\n", ""), "slow"),
                                          (REPORT.replace("timing flip_flops = 4551\n", ""), "slow"),
                                          (REPORT.replace("worst slack min -3.250\n", ""), "slow")])
def test_corner_figures_of_another_corner_unclean_or_short_report_fails(text, corner):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_figures(text, corner)


def test_router_violations_from_metrics():
    assert flow_reports.router_violations('{"detailedroute__route__drc_errors": 0}') == 0
    assert flow_reports.router_violations('{"detailedroute__route__drc_errors": 17, "x": 1}') == 17


@pytest.mark.parametrize("text", ['{"detailedroute__route__wirelength": 5}', '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}', '[0]', '{"detailedroute__route__drc'])
def test_router_violations_missing_or_garbled_fails(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.router_violations(text)


def test_derate_takes_the_smaller_side_in_either_order():
    assert flow_reports.derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n") == pytest.approx(5)
    assert flow_reports.derate_pct("set_timing_derate -late 1.03 # late\nset_timing_derate -early 0.90\n") == pytest.approx(3)
    assert flow_reports.derate_pct("set_timing_derate -early 0.98\nset_timing_derate -late 1.10\n") == pytest.approx(2)


@pytest.mark.parametrize("text", ["set_timing_derate -late 1.05\n",
                                  "set_timing_derate -early 0.95\nset_timing_derate -late 1.05 -cell_delay\n",
                                  "set_timing_derate -early 0.95\nset_timing_derate -late five\n",
                                  "set_timing_derate -early 0.95\nset_timing_derate -early 0.9\nset_timing_derate -late 1.05\n",
                                  "# set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n", ""])
def test_derate_narrowed_missing_or_garbled_fails(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.derate_pct(text)


def test_the_flow_constraints_derate_five_percent():
    sdc = Path(__file__).resolve().parents[1] / "flow" / "ermin_logic.sdc"
    assert flow_reports.derate_pct(sdc.read_text()) == pytest.approx(5)


def test_step_time_in_minutes_and_in_hours():
    line = "Elapsed time: 0:31.92[h:]min:sec. CPU time: user 34.00 sys 1.28 (110%). Peak memory: 294108KB.\n"
    assert flow_reports.step_time("synthesis\n" + line) == {"elapsed_s": pytest.approx(31.92),
                                                            "cpu_s": pytest.approx(35.28)}
    line = "Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 10000.5 sys 20.5 (269%). Peak memory: 1KB.\n"
    assert flow_reports.step_time(line) == {"elapsed_s": pytest.approx(3723.5), "cpu_s": pytest.approx(10021)}


@pytest.mark.parametrize("text", ["", "Elapsed time: 0:31.92[h:]min:sec.\n",
                                  "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 0.10 (99%).\n" * 2])
def test_step_time_missing_cut_or_twice_fails(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.step_time(text)
