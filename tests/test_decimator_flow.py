import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

FINISH = {"finish__timing__setup__ws": -0.125, "finish__timing__hold__ws": 0.0875, "finish__design__instance__count": 900}
ROUTE = {"detailedroute__route__drc_errors": 3, "detailedroute__route__wirelength": 8000}


def write(folder, finish=FINISH, route=ROUTE):
    for name, metrics in (("6_report.json", finish), ("5_2_route.json", route)):
        if metrics is not None:
            (folder / name).write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))


def test_figures_keep_sign_and_scale(tmp_path, capsys):
    write(tmp_path)
    assert figures.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.125", "hold_slack_ns = 0.0875", "route_violations = 3"]


@pytest.mark.parametrize("finish, route", [
    (None, ROUTE),
    (FINISH, None),
    ("{\"finish__timing__setup__ws\": -0.1", ROUTE),
    ({"finish__timing__setup__ws": -0.1}, ROUTE),
    ({**FINISH, "finish__timing__hold__ws": "N/A"}, ROUTE),
    ({**FINISH, "finish__timing__hold__ws": float("nan")}, ROUTE),
    (FINISH, {"detailedroute__route__drc_errors": 2.5}),
    (FINISH, {"detailedroute__route__drc_errors": -1}),
])
def test_missing_or_garbled_metrics_fail(tmp_path, capsys, finish, route):
    write(tmp_path, finish, route)
    assert figures.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""
