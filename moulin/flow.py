import json
import math
import sys
from pathlib import Path

SETUP = "finish__timing__setup__ws"
HOLD = "finish__timing__hold__ws"
TIMING_COUNTS = [
    "finish__timing__drv__setup_violation_count",
    "finish__timing__drv__hold_violation_count",
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
]
ROUTE_COUNTS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
]


class FlowReportError(Exception):
    pass


def read_metrics(path):
    """The metrics that one stage of the flow wrote as a JSON object."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowReportError(f"{path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a metrics object")
    return metrics


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: {key} is missing or not a finite number ({value!r})")
    return float(value)


def count(metrics, key, path):
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{path}: {key} is not a count ({value!r})")
    return int(value)


def figures(finish_path, route_path):
    """Worst setup and hold slack at finish (ns), and the routing and timing violations.

    Violations add the detailed router's DRC errors and antenna-violating nets to the endpoints
    that miss setup or hold and the slew, capacitance and fanout violations at finish.
    """
    finish = read_metrics(finish_path)
    route = read_metrics(route_path)
    violations = sum(count(finish, key, finish_path) for key in TIMING_COUNTS)
    violations += sum(count(route, key, route_path) for key in ROUTE_COUNTS)
    return {
        "setup_slack_ns": number(finish, SETUP, finish_path),
        "hold_slack_ns": number(finish, HOLD, finish_path),
        "violations": violations,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m moulin.flow FINISH_JSON ROUTE_JSON")
        return 2
    try:
        result = figures(*argv)
    except FlowReportError as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
