"""Logic bench: kbq_tune's self-checking Icarus bench, compiled and run in the run folder.

Prints the bench's failures and unknown outputs after reset, and the number of cases. Exits
non-zero when the bench does not compile, does not reach its end, or prints a summary that
cannot be read or that does not account for every planned case.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "kbq_tune.sv", ROOT / "rtl" / "kbq_tune_tb.sv"]
FIGURES = ("failures", "unknown_outputs", "cases")
PRINTED = ("margin_counts", "error_pct", "error_1mhz_pct", "cal_time_us")


class BenchError(Exception):
    """A bench that did not run to its end, or a log that cannot be read."""


def run(folder):
    vvp = folder / "kbq_tune_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(s) for s in SOURCES],
                              cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not vvp.exists():
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    # the bench's own watchdog ends it after 1 s of simulated time
    ran = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / "vvp.log").write_text(log)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with {ran.returncode}; see {folder / 'vvp.log'}")
    return log


def figures(log):
    if not re.search(r"^end of bench$", log, re.M):
        raise BenchError("the bench did not reach its end")
    values = {}
    for name in ("planned",) + FIGURES + PRINTED:
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} = {found[0]} is not a number") from None
    lines = re.findall(r"^case (\d+) .*: (passed|FAILED)$", log, re.M)
    failed = sum(1 for _, verdict in lines if verdict == "FAILED")
    numbers = [int(number) for number, _ in lines]
    if numbers != list(range(1, len(lines) + 1)):
        raise BenchError("the case lines are not numbered 1 to N")
    if not values["planned"] == values["cases"] == len(lines):
        raise BenchError(f"{len(lines)} case lines and cases = {values['cases']:g} "
                         f"against planned = {values['planned']:g}")
    if failed != values["failures"]:
        raise BenchError(f"{failed} cases say FAILED against failures = {values['failures']:g}")
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        values = figures(run(folder))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name in FIGURES + PRINTED:
        print(f"{name} = {values[name]:g}")


if __name__ == "__main__":
    main()
