import json
import math
import re

from . import MeasureError

SUMMARY = re.compile(r"summary: cases (\d+) checks (\d+) failures (\d+) unknown_outputs (\d+)")
CASE = re.compile(r"case (.+): (\d+) failures")
SLACK = re.compile(r"worst slack (max|min) (\S+)")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ICARUS = re.compile(r"Icarus Verilog version (\d+)\.(\d+)")

# a slack this large means the path group is unconstrained
SLACK_BOUND_NS = 1000.0


# sequencer bench

def icarus_major(text):
    """Major version from the first line of iverilog -V."""
    match = ICARUS.match(text.strip())
    if match is None:
        raise MeasureError(f"not an Icarus Verilog version line: {text.strip().splitlines()[0] if text.strip() else ''}")
    return int(match.group(1))


def read_summary(text):
    """Counts from the sequencer bench's output, checked against its case lines."""
    summaries = [line.strip() for line in text.splitlines() if line.startswith("summary:")]
    if not summaries:
        raise MeasureError("the sequencer bench printed no summary")
    if len(summaries) > 1:
        raise MeasureError("the sequencer bench printed more than one summary")
    match = SUMMARY.fullmatch(summaries[0])
    if match is None:
        raise MeasureError(f"garbled summary: {summaries[0]}")
    cases, checks, failures, unknown = (int(group) for group in match.groups())
    if cases == 0 or checks == 0:
        raise MeasureError("the sequencer bench ran no check")

    case_failures = []
    for line in text.splitlines():
        if line.startswith("case "):
            found = CASE.fullmatch(line.strip())
            if found is None:
                raise MeasureError(f"garbled case line: {line.strip()}")
            case_failures.append(int(found.group(2)))
    if len(case_failures) != cases or sum(case_failures) != failures:
        raise MeasureError(f"the summary ({cases} cases, {failures} failures) disagrees with the case lines "
                           f"({len(case_failures)} cases, {sum(case_failures)} failures)")
    return {"cases": cases, "checks": checks, "failures": failures, "unknown_outputs": unknown}


# sequencer flow

def read_slacks(text, source="sta"):
    """Setup and hold slack (ns) from one corner's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if match is None:
            continue
        kind = match.group(1)
        if kind in found:
            raise MeasureError(f"{source}: worst slack {kind} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{source}: garbled slack line: {line.strip()}") from None
        if not math.isfinite(value) or abs(value) >= SLACK_BOUND_NS:
            raise MeasureError(f"{source}: worst slack {kind} {match.group(2)}, so no path is constrained")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasureError(f"{source}: no worst slack {kind}")
    return found["max"], found["min"]


def worst_slacks(corners):
    """Least setup and least hold slack over the corners' (setup, hold) pairs."""
    if not corners:
        raise MeasureError("no corner was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def read_metrics(text, source="metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{source}: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasureError(f"{source}: not a table of metrics")
    return metrics


def metric_count(metrics, key, source="metrics"):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise MeasureError(f"{source}: {key} is {value!r}, not a count")
    return value


def route_violations(drc_report, metrics, route_log):
    """Detailed-route DRC count plus antenna nets, each read twice and compared."""
    drc = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    drc_metric = metric_count(metrics, "detailedroute__route__drc_errors")
    if drc != drc_metric:
        raise MeasureError(f"the DRC report lists {drc} violations and the route metrics {drc_metric}")

    antenna_lines = ANTENNA_NETS.findall(route_log)
    if not antenna_lines:
        raise MeasureError("the route log holds no antenna check")
    antenna = int(antenna_lines[-1])
    antenna_metric = metric_count(metrics, "detailedroute__antenna__violating__nets")
    if antenna != antenna_metric:
        raise MeasureError(f"the route log finds {antenna} antenna nets and the route metrics {antenna_metric}")
    return drc, antenna
