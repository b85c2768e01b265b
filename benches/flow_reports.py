"""Figures of the logic's OpenROAD run, read from its reports; anything missing or unread is an error."""

import json
import re

# report_worst_slack -digits 3, so a value cut short fails
SLACK = r"-?\d+\.\d{3}"
ROUTE_VIOLATIONS_KEY = "detailedroute__route__drc_errors"
DESIGN_FIGURES = ("cells", "flip_flops", "core_area_um2")


class ReportError(Exception):
    pass


def worst_slack(text, check):
    """Worst slack of report_worst_slack -max or -min, in the report's unit."""
    if check not in ("max", "min"):
        raise ValueError(f"no such check {check}")
    found = re.findall(rf"^worst slack {check} ({SLACK})\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{len(found)} lines 'worst slack {check}' in the timing report, not one")
    return float(found[0])


def tagged(text, tag="timing"):
    """The 'TAG name = value' lines of a report, each name once."""
    figures = {}
    for name, value in re.findall(rf"^{tag} (\w+) = (\S+)\s*$", text, flags=re.MULTILINE):
        if name in figures:
            raise ReportError(f"{name} printed twice")
        figures[name] = value
    return figures


def corner_figures(text, corner):
    """Worst slacks and design counts of one corner's timing report, which must be that corner's and
    find every clock, input delay and endpoint set."""
    design = tagged(text)
    if design.get("corner") != corner:
        raise ReportError(f"the timing report is of corner {design.get('corner')}, not {corner}")
    if design.get("check_setup") != "clean":
        raise ReportError("check_setup found a clock, input delay or endpoint unset, or a loop")
    missing = [name for name in DESIGN_FIGURES if name not in design]
    if missing:
        raise ReportError(f"the timing report gives no {', '.join(missing)}")
    return {"setup": worst_slack(text, "max"), "hold": worst_slack(text, "min"),
            **{name: design[name] for name in DESIGN_FIGURES}}


def router_violations(metrics_text):
    """Violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics unread: {error}") from error
    value = metrics.get(ROUTE_VIOLATIONS_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"route metrics hold no count {ROUTE_VIOLATIONS_KEY}")
    return value


def derate_pct(sdc_text):
    """On-chip-variation derate of the constraints in percent, the smaller of its early and late sides.

    Only a derate on every delay counts, so one narrowed to cells, nets or objects is an error.
    """
    sides = {}
    for line in sdc_text.splitlines():
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = words[1:]
        if len(options) != 2 or options[0] not in ("-early", "-late"):
            raise ReportError(f"derate not on every delay: {line.strip()}")
        side, value = options
        if side in sides:
            raise ReportError(f"two {side} derates")
        try:
            sides[side] = float(value)
        except ValueError as error:
            raise ReportError(f"derate {value} is not a number") from error
    if set(sides) != {"-early", "-late"}:
        raise ReportError("the constraints lack an early or a late derate")
    return round(min(100 * (sides["-late"] - 1), 100 * (1 - sides["-early"])), 6)


# the line that the flow's time wrapper appends to each step's log
STEP_TIME = (r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
             r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")


def step_time(log_text):
    """Elapsed and CPU seconds of one flow step, from its log."""
    found = re.findall(STEP_TIME, log_text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{len(found)} time lines in the step's log, not one")
    hours, minutes, seconds, user, system = found[0]
    elapsed = 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
    return {"elapsed_s": elapsed, "cpu_s": float(user) + float(system)}
