import json
import re
import sys

METRIC = "detailedroute__route__drc_errors"
ENTRY = re.compile(r"violation type: \S")


def count_violations(metrics_path, report_path):
    with open(metrics_path) as handle:
        metrics = json.load(handle)
    counted = metrics.get(METRIC)
    if isinstance(counted, bool) or not isinstance(counted, int) or counted < 0:
        raise ValueError(f"{metrics_path} has no count {METRIC}")

    with open(report_path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    listed = 0
    for number, line in enumerate(lines, 1):
        if ENTRY.match(line):
            listed += 1
        elif not line.startswith("\t") or listed == 0:
            raise ValueError(f"{report_path}:{number}: not a violation entry: {line!r}")

    # The report is the last iteration's, so the two must agree
    if listed != counted:
        raise ValueError(f"{report_path} lists {listed} violations, {metrics_path} counts {counted}")
    return counted


def main(arguments):
    if len(arguments) != 2:
        print("usage: route_violations.py METRICS_JSON DRC_REPORT", file=sys.stderr)
        return 2
    try:
        violations = count_violations(*arguments)
    except (OSError, ValueError) as error:
        print(f"route_violations: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
