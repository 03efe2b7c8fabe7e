"""Worst slack over the slow and fast sign-off runs, and the router's violation count."""

import re
import sys
from pathlib import Path


def slack(log, name):
    found = re.findall(rf"^{name} (\S+)$", log.read_text(), re.M)
    if len(found) != 1:
        sys.exit(f"{log}: no single {name} line")
    return float(found[0])


def violations(work):
    logs = sorted(work.glob("logs/ihp-sg13g2/ring_counter/base/5_2_route.log"))
    if not logs:
        sys.exit("no detailed-routing log")
    counts = re.findall(r"Number of violations = (\d+)", logs[0].read_text())
    if not counts:
        sys.exit(f"{logs[0]}: no violation count")
    return int(counts[-1])


def main():
    work = Path(sys.argv[1])
    corners = [work / f"sta_{corner}.log" for corner in ("slow", "fast")]
    print(f"setup_slack_ns = {min(slack(log, 'setup_worst') for log in corners):.4f}")
    print(f"hold_slack_ns = {min(slack(log, 'hold_worst') for log in corners):.4f}")
    print(f"route_violations = {violations(work)}")


if __name__ == "__main__":
    main()
