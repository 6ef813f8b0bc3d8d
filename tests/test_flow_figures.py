import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402
import waves  # noqa: E402

# route metrics, the end of the route log and the ends of both timing.tcl logs of one flow/run.sh run
CASES = ROOT / "tests" / "cases"
TIMING = "corner {corner}\nworst slack max {setup}\nworst slack min {hold}\n"


def arguments(tmp_path, slow=None, fast=None, metrics=None, log=None):
    paths = {}
    for name, text, case in [("slow", slow, "flow_timing_slow.log"), ("fast", fast, "flow_timing_fast.log"),
                             ("route-metrics", metrics, "flow_route.json"), ("route-log", log, "flow_route.log")]:
        if text is None:
            paths[name] = CASES / case
        else:
            paths[name] = tmp_path / f"{name}.txt"
            paths[name].write_text(text)
    return [word for name, path in paths.items() for word in (f"--{name}", str(path))]


def test_run_of_the_flow(tmp_path, capsys):
    assert waves.run(flow_figures.main, arguments(tmp_path)) == 0
    assert capsys.readouterr().out == ("route_violations = 0\n"
                                       "worst_slack_slow_ns = 0.387\n"
                                       "worst_slack_fast_ns = 0.1344\n")


@pytest.mark.parametrize("setup, hold, worst", [(3.8, 0.2, 0.2), (0.2, 3.8, 0.2), (-0.4, 0.3, -0.4),
                                                (0.3, -0.4, -0.4)])
def test_worst_of_setup_and_hold(tmp_path, setup, hold, worst):
    path = tmp_path / "timing.log"
    path.write_text(TIMING.format(corner="slow", setup=setup, hold=hold))
    assert flow_figures.worst_slack(path, "slow") == pytest.approx(worst)


def test_each_corner_reads_its_own_log(tmp_path, capsys):
    slow = TIMING.format(corner="slow", setup=1.5, hold=0.25)
    fast = TIMING.format(corner="fast", setup=2.5, hold=0.125)
    assert waves.run(flow_figures.main, arguments(tmp_path, slow=slow, fast=fast)) == 0
    out = capsys.readouterr().out
    assert "worst_slack_slow_ns = 0.25\n" in out and "worst_slack_fast_ns = 0.125\n" in out


def test_swapped_logs_fail(tmp_path, capsys):
    slow = (CASES / "flow_timing_fast.log").read_text()
    fast = (CASES / "flow_timing_slow.log").read_text()
    assert waves.run(flow_figures.main, arguments(tmp_path, slow=slow, fast=fast)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("errors, antenna, total", [(0, 3, 3), (4, 0, 4), (2, 5, 7)])
def test_route_violations_add_drc_errors_and_antenna_nets(tmp_path, errors, antenna, total):
    metrics = tmp_path / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 30,
                                   "detailedroute__route__drc_errors": errors}))
    log = tmp_path / "route.log"
    log.write_text("[INFO ANT-0002] Found 9 net violations.\n"
                   f"[INFO ANT-0002] Found {antenna} net violations.\n")
    assert flow_figures.route_violations(metrics, log) == total


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nworst slack max 3.8\n",
    "corner slow\nworst slack min 0.2\n",
    "worst slack max 3.8\nworst slack min 0.2\n",
    "corner fast\nworst slack max 3.8\nworst slack min 0.2\n",
    "corner slow\ncorner slow\nworst slack max 3.8\nworst slack min 0.2\n",
    "corner slow\nworst slack max 3.8\nworst slack max 3.7\nworst slack min 0.2\n",
    "corner slow\nworst slack max INF\nworst slack min 0.2\n",
    "corner slow\nworst slack max 3.8\nworst slack min nan\n",
    "corner slow\nworst slack max 1e30\nworst slack min 0.2\n",
    "Error: timing.tcl, 7 cannot read file 6_final.spef.\n",
])
def test_garbled_timing_logs_fail(tmp_path, text, capsys):
    assert waves.run(flow_figures.main, arguments(tmp_path, slow=text)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and len(captured.err.strip().splitlines()) == 1


@pytest.mark.parametrize("metrics, log", [
    ("", None),
    ("{not json", None),
    ('{"detailedroute__route__drc_errors__iter:3": 0}', None),
    ('{"detailedroute__route__drc_errors": "0"}', None),
    ('{"detailedroute__route__drc_errors": -1}', None),
    ('[0]', None),
    (None, "[INFO DRT-0180] Post processing.\n"),
    (None, "[INFO ANT-0002] Found some net violations.\n"),
])
def test_garbled_route_reports_fail(tmp_path, metrics, log, capsys):
    assert waves.run(flow_figures.main, arguments(tmp_path, metrics=metrics, log=log)) == 1
    assert capsys.readouterr().out == ""


def test_missing_log_fails(tmp_path, capsys):
    argv = arguments(tmp_path)
    argv[argv.index("--fast") + 1] = str(tmp_path / "timing_fast.log")
    assert waves.run(flow_figures.main, argv) == 1
    assert capsys.readouterr().out == ""
