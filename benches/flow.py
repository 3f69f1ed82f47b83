"""Flow bench: kbq_tune through the stock OpenROAD flow (flow/flow.sh), judged from its reports.

Runs the flow in the run folder and prints, from the flow's own reports: the routing DRC
violations plus the unrouted nets, and the worst setup and hold slack of the routed database
read back at the slow and at the fast corner alone with a 5 % derate. Printed only: the cell
area, the die area and the leakage power at each corner. Exits non-zero when the flow fails,
when a report is missing or cannot be read, when the DRC report and the router's count
disagree, or when the constraint check finds anything (the slack would then judge less than
the whole design).
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")


class BenchError(Exception):
    """A flow that did not run to its end, or a report that cannot be read."""


def run(work):
    log = work.parent / "flow.log"
    with open(log, "w") as out:
        ran = subprocess.run(["bash", str(ROOT / "flow" / "flow.sh"), str(work)], cwd=ROOT,
                             stdout=out, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        tail = log.read_text().splitlines()[-15:]
        raise BenchError(f"the flow exited with {ran.returncode}; see {log}\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def one(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"{what}: found {len(found)} times")
    return found[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} = {text} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} = {text}: no path was timed")
    return value


def drc_violations(reports, logs):
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
        counted = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError) as error:
        raise BenchError(f"the router's metrics cannot be read: {error}") from None
    if counted != listed:
        raise BenchError(f"the router counts {counted} violations, its report lists {listed}")
    return listed


def corner(reports, name):
    text = read(reports / f"corner_{name}.rpt")
    what = f"corner {name}"
    checked = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if checked is None:
        raise BenchError(f"{what}: the constraint check is missing")
    if checked.group(1).strip():
        raise BenchError(f"{what}: the constraint check found:\n{checked.group(1).strip()}")
    total = one(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, f"{what} power total")
    return {
        "unrouted": int(number(one(r"^unrouted nets (\S+)$", text, f"{what} unrouted nets"),
                               f"{what} unrouted nets")),
        "setup": number(one(r"^worst slack max (\S+)$", text, f"{what} setup slack"),
                        f"{what} setup slack"),
        "hold": number(one(r"^worst slack min (\S+)$", text, f"{what} hold slack"),
                       f"{what} hold slack"),
        "leakage_nw": number(total[2], f"{what} leakage") * 1e9,
        "area": number(one(r"^Design area (\S+) um\^2", text, f"{what} design area"),
                       f"{what} design area"),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow_bench")).resolve()
    work = folder / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    reports = work / "reports" / "sky130hd" / "kbq_tune" / "base"
    logs = work / "logs" / "sky130hd" / "kbq_tune" / "base"
    try:
        run(work)
        drc = drc_violations(reports, logs)
        found = {name: corner(reports, name) for name in CORNERS}
        if found["slow"]["unrouted"] != found["fast"]["unrouted"]:
            raise BenchError("the two corner reports count different unrouted nets")
        if found["slow"]["area"] != found["fast"]["area"]:
            raise BenchError("the two corner reports give different areas")
        try:
            die = json.loads(read(logs / "6_report.json"))["finish__design__die__area"]
        except (json.JSONDecodeError, KeyError) as error:
            raise BenchError(f"the final metrics cannot be read: {error}") from None
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"violations = {drc + found['slow']['unrouted']}")
    for name in CORNERS:
        print(f"setup_slack_{name}_ns = {found[name]['setup']:.4f}")
        print(f"hold_slack_{name}_ns = {found[name]['hold']:.4f}")
    print(f"drc_violations = {drc}")
    print(f"unrouted_nets = {found['slow']['unrouted']}")
    print(f"area_um2 = {found['slow']['area']:g}")
    print(f"die_area_um2 = {number(str(die), 'die area'):g}")
    for name in CORNERS:
        print(f"leakage_{name}_nw = {found[name]['leakage_nw']:.4g}")


if __name__ == "__main__":
    main()
