"""The controller through the stock OpenROAD flow, with its figures from the flow's reports.

    python3 flow/bench.py

Runs flow/run.sh into $SIGNOFF_DIR/flow (build/flow outside signoff) and prints
route_violations, slack_slow_ns and slack_fast_ns. Exits non-zero when the flow
fails or a report is missing or unread.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = "ihp-sg13g2/control/base"


class ReportError(ValueError):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def route_violations(drc_report, metrics):
    """Violations left by detailed routing.

    The count of entries in the router's DRC report must agree with the
    detailedroute__route__drc_errors metric of the route step. A missing file
    or metric, a garbled entry or a disagreement raises ReportError.
    """
    text = read_text(drc_report)
    entries = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            if not line[len("violation type:"):].strip():
                raise ReportError(f"{drc_report}:{number}: a violation with no type")
            entries += 1
    try:
        values = json.loads(read_text(metrics))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics}: {error}") from error
    count = values.get("detailedroute__route__drc_errors") if isinstance(values, dict) else None
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics}: no count of detailed routing violations")
    if count != entries:
        raise ReportError(f"{drc_report} lists {entries} violations, {metrics} counts {count}")
    return count


def corner_slack(path, corner):
    """Worst of the setup and hold slack, in ns, from a corner's slack report.

    The report starts with the lines `corner NAME`, `setup_slack_ns X` and
    `hold_slack_ns X`. Another corner, a missing line or a value that is not
    a finite number raises ReportError.
    """
    lines = read_text(path).splitlines()
    if len(lines) < 3 or lines[0].split() != ["corner", corner]:
        raise ReportError(f"{path}: not the report of corner {corner}")
    slack = {}
    for line, name in zip(lines[1:3], ("setup_slack_ns", "hold_slack_ns")):
        match = re.fullmatch(rf"{name} (\S+)", line.strip())
        try:
            value = float(match.group(1)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{path}: unread line {line!r}, expected {name}")
        slack[name] = value
    return min(slack.values())


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        print(f"the flow failed with status {result.returncode}, see {work / 'flow.log'}", file=sys.stderr)
        return 1
    reports = work / "reports" / DESIGN
    try:
        violations = route_violations(reports / "5_route_drc.rpt", work / "logs" / DESIGN / "5_2_route.json")
        slow = corner_slack(reports / "6_slack_slow.rpt", "slow")
        fast = corner_slack(reports / "6_slack_fast.rpt", "fast")
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
