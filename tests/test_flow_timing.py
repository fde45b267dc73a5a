import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import flow_timing  # noqa: E402

REPORT = """period 12.500000
worst slack max 0.4837
worst slack min 0.1872
select en
max_delay/setup group clk

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
as_en[3] (output)                       2.1200   1.6363   0.4837 (MET)

select hold
max_delay/setup group clk

                                     Required   Actual
Endpoint                                Delay    Delay    Slack
---------------------------------------------------------------
as_hold[9] (output)                     8.5700   7.9700   0.6000 (MET)
"""


def test_known_report():
    figures = flow_timing.corner_figures(REPORT)
    assert figures["setup_slack"] == pytest.approx(0.4837)
    assert figures["hold_slack"] == pytest.approx(0.1872)
    assert figures["en_select_delay"] == pytest.approx(1.6363)
    assert figures["hold_select_delay"] == pytest.approx(7.97 - 6.25)
    assert figures["ph1d_margin"] == pytest.approx(0.4837)


def test_margin_takes_the_worse_group_in_either_order():
    late_hold = REPORT.replace("8.5700   7.9700   0.6000 (MET)", "8.5700   8.6700  -0.1000 (VIOLATED)")
    assert flow_timing.corner_figures(late_hold)["ph1d_margin"] == pytest.approx(-0.1)
    late_en = REPORT.replace("2.1200   1.6363   0.4837 (MET)", "2.1200   2.3200  -0.2000 (VIOLATED)")
    assert flow_timing.corner_figures(late_en)["ph1d_margin"] == pytest.approx(-0.2)


def test_missing_or_garbled_report_fails():
    with pytest.raises(flow_timing.ReportError):
        flow_timing.corner_figures(REPORT.replace("worst slack min", "worst slack"))
    with pytest.raises(flow_timing.ReportError):
        flow_timing.corner_figures(REPORT.split("select hold")[0])
    with pytest.raises(flow_timing.ReportError):
        flow_timing.corner_figures(REPORT.replace("1.6363", "n/a"))


def test_route_violations_take_the_last_count():
    log = ("[INFO DRT-0199]   Number of violations = 212.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow_timing.route_violations(log) == 3
    with pytest.raises(flow_timing.ReportError):
        flow_timing.route_violations("Completing 100% with 0 violations.\n")
