import json
import subprocess
import sys

import pytest

from stoic.flow import read_figures, read_output_delay

REPORT = {"finish__timing__setup__ws": 7.8125, "finish__timing__hold__ws": 0.2875,
          "finish__timing__setup__tns": 0.0}
ROUTE = {"detailedroute__route__drc_errors__iter:0": 16, "detailedroute__route__drc_errors": 0}


def write(folder, report=REPORT, route=ROUTE):
    for name, content in [("6_report.json", report), ("5_2_route.json", route)]:
        if content is not None:
            text = content if isinstance(content, str) else json.dumps(content)
            (folder / name).write_text(text)
    return folder


def test_known_figures(tmp_path):
    figures = read_figures(write(tmp_path))
    assert figures == {"setup_slack_ns": 7.8125, "hold_slack_ns": 0.2875, "violations": 0}


def test_negative_slack_and_violations_kept(tmp_path):
    report = dict(REPORT, **{"finish__timing__setup__ws": -0.3178, "finish__timing__hold__ws": -0.05})
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3})
    figures = read_figures(write(tmp_path, report, route))
    assert figures == {"setup_slack_ns": -0.3178, "hold_slack_ns": -0.05, "violations": 3}


def test_final_count_not_an_iteration(tmp_path):
    route = {"detailedroute__route__drc_errors__iter:3": 0, "detailedroute__route__drc_errors": 2}
    assert read_figures(write(tmp_path, route=route))["violations"] == 2


@pytest.mark.parametrize("missing", ["6_report.json", "5_2_route.json"])
def test_missing_file(tmp_path, missing):
    write(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(ValueError, match=missing):
        read_figures(tmp_path)


@pytest.mark.parametrize("report, route, message", [
    ({"finish__timing__setup__ws": 1.0}, ROUTE, "hold__ws"),
    (REPORT, {"detailedroute__route__drc_errors__iter:0": 0}, "drc_errors"),
    ('{"finish__timing__setup__ws": 1.0,', ROUTE, "6_report.json"),
    (dict(REPORT, finish__timing__setup__ws="-0.3"), ROUTE, "not a number"),
    (dict(REPORT, finish__timing__hold__ws=None), ROUTE, "not a number"),
    (dict(REPORT, finish__timing__setup__ws=float("nan")), ROUTE, "not a number"),
    (dict(REPORT, finish__timing__hold__ws=1e30), ROUTE, "no path"),
    (REPORT, dict(ROUTE, detailedroute__route__drc_errors=1.5), "not a count"),
    (REPORT, dict(ROUTE, detailedroute__route__drc_errors=-1), "not a count"),
    ([], ROUTE, "no finish"),
])
def test_garbled(tmp_path, report, route, message):
    with pytest.raises(ValueError, match=message):
        read_figures(write(tmp_path, report, route))


def test_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "stoic.flow", str(write(tmp_path))],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == ["setup_slack_ns = 7.8125", "hold_slack_ns = 0.2875", "violations = 0"]


def test_command_fails_without_figures(tmp_path):
    write(tmp_path, route=None)
    result = subprocess.run([sys.executable, "-m", "stoic.flow", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "5_2_route.json" in result.stderr


ARRIVALS = """
outputs at slow
max_delay/setup group cal_clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
code[4] (output)                        3.0000    2.3345    0.6655 (MET)

outputs at fast
max_delay/setup group cal_clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
code[4] (output)                        3.0000    0.6672    2.3328 (MET)
"""


def test_output_delay_worst_corner(tmp_path):
    path = tmp_path / "arrivals.rpt"
    path.write_text(ARRIVALS)
    assert read_output_delay(path) == 2.3345


@pytest.mark.parametrize("text, message", [
    ("", "no corner"),
    (ARRIVALS.replace("code[4] (output)                        3.0000    0.6672", "code[4] (output)   3.0000 late"), "no output endpoint at fast"),
    (ARRIVALS + "\noutputs at slow\n", "twice"),
])
def test_output_delay_garbled(tmp_path, text, message):
    path = tmp_path / "arrivals.rpt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_output_delay(path)


def test_output_delay_missing_report(tmp_path):
    with pytest.raises(ValueError, match="arrivals.rpt"):
        read_output_delay(tmp_path / "arrivals.rpt")
