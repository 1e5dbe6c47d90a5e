"""Figures of the sequencer's stock OpenROAD flow, read from its reports."""
import json
import re

DESIGN_DIRS = "sky130hd/iwf_seq/base"
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def slacks(text, corner):
    """Worst setup and hold slack in ns from one corner's report."""
    if not re.search(rf"^corner {re.escape(corner)}$", text, re.M):
        raise FlowError(f"report is not of corner {corner}")
    figures = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^worst {check} slack (\S+) ns$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{corner}: worst {check} slack printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{corner}: worst {check} slack '{found[0]}' is not a number") from None
        # OpenSTA gives about 1e30 where no path is timed
        if not abs(value) < 1e6:
            raise FlowError(f"{corner}: worst {check} slack {found[0]} means no timed path")
        figures[f"{check}_{corner}_ns"] = value
    return figures


def leakage_nw(text):
    """Total leakage in nW from the power table of report_power."""
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines) if line.split()[:2] == ["Group", "Internal"]]
    if len(headers) != 1:
        raise FlowError(f"{len(headers)} power tables, not one")
    columns = lines[headers[0]].split()[1:]
    if "Leakage" not in columns:
        raise FlowError("power table has no Leakage column")
    totals = [line.split() for line in lines[headers[0]:] if line.startswith("Total")]
    if len(totals) != 1 or len(totals[0]) < len(columns) + 1:
        raise FlowError("power table has no complete Total row")
    try:
        watts = float(totals[0][1 + columns.index("Leakage")])
    except ValueError:
        raise FlowError(f"leakage '{totals[0][1 + columns.index('Leakage')]}' is not a number") from None
    if watts < 0:
        raise FlowError(f"negative leakage {watts} W")
    return watts * 1e9


def violations(text):
    """Routing DRC errors plus antenna violations from the detailed route's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metric {key} is {value!r}, not a count")
        total += value
    return total


def figures(work_home):
    reports = f"{work_home}/reports/{DESIGN_DIRS}"
    result = {}
    for corner in ("slow", "fast"):
        result.update(slacks(read(f"{reports}/iwf_seq_{corner}.rpt"), corner))
    result["violations"] = violations(read(f"{work_home}/logs/{DESIGN_DIRS}/5_2_route.json"))
    result["leakage_nw"] = leakage_nw(read(f"{reports}/iwf_seq_typical.rpt"))
    return result
