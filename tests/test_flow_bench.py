"""The flow bench's readings of the flow's reports, on reports written here."""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow as bench  # noqa: E402

CORNER = """corner slow liberty sky130_fd_sc_hd__ss_100C_1v60.lib
unrouted nets 0
worst slack max {setup}
worst slack min 0.5462
check_setup begin
{check}check_setup end
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           9.622894e-07 3.899627e-08 1.375602e-06 2.376888e-06  42.4%
------------------------------------------------------------------------
Total                2.187335e-06 4.956989e-07 2.925457e-06 5.608490e-06 100.0%
                            39.0%         8.8%        52.2%
Design area 4612 um^2 49% utilization.
"""

VIOLATION = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
"""


def write_corner(folder, setup="9.0858", check=""):
    (folder / "corner_slow.rpt").write_text(CORNER.format(setup=setup, check=check))


def test_corner_report(tmp_path):
    write_corner(tmp_path)
    found = bench.corner(tmp_path, "slow")
    assert found == {"unrouted": 0, "setup": 9.0858, "hold": 0.5462,
                     "leakage_nw": pytest.approx(2925.457), "area": 4612.0}


@pytest.mark.parametrize("setup", ["INF", "nan", "", "9.1 9.2"])
def test_unreadable_slack_fails(tmp_path, setup):
    write_corner(tmp_path, setup=setup)
    with pytest.raises(bench.BenchError):
        bench.corner(tmp_path, "slow")


def test_constraint_check_findings_fail(tmp_path):
    write_corner(tmp_path, check="Warning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(bench.BenchError):
        bench.corner(tmp_path, "slow")


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.corner(tmp_path, "fast")


def test_drc_report_and_router_count(tmp_path):
    (tmp_path / "5_route_drc.rpt").write_text(VIOLATION * 2)
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert bench.drc_violations(tmp_path, tmp_path) == 2
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    with pytest.raises(bench.BenchError):
        bench.drc_violations(tmp_path, tmp_path)
    (tmp_path / "5_2_route.json").write_text("{}")
    with pytest.raises(bench.BenchError):
        bench.drc_violations(tmp_path, tmp_path)
