"""Flow reports: slack, clocks, cell usage, power and the router's DRC."""
import math
import re
from pathlib import Path


class ReportError(ValueError):
    pass


UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")


def read_text(path):
    """Text of a report; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise ReportError(f"{path}: unreadable ({exc})") from exc


def section(text, name):
    """Lines between 'section NAME' and the next 'section' line of a timing report."""
    lines = text.splitlines()
    try:
        start = lines.index(f"section {name}")
    except ValueError:
        raise ReportError(f"the report has no section {name}") from None
    body = []
    for line in lines[start + 1:]:
        if line.startswith("section "):
            return body
        body.append(line)
    raise ReportError(f"section {name} is not closed")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}")
    return value


def time_unit_ns(text):
    """Size of the report's time unit in ns, from report_units ('time 1ps')."""
    found = re.findall(r"^\s*time\s+(\d*\.?\d*)\s*([fpnu]s)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"the report gives {len(found)} time units, not one")
    scale, unit = found[0]
    return (float(scale) if scale else 1.0) * UNITS_NS[unit]


def worst_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    unit = time_unit_ns(text)
    slack = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"the report gives {len(found)} worst {kind} slacks, not one")
        slack[kind] = _number(found[0], f"worst {kind} slack") * unit
    return slack["max"], slack["min"]


def clock_pins(text, period_ns):
    """Register clock pins, each of which must be clocked by one clock of period_ns.

    The section lists 'registers N' and one 'clock_pin PIN CLOCK:PERIOD ...' a register."""
    unit = time_unit_ns(text)
    body = [line.split() for line in section(text, "clock_pins") if line.strip()]
    counts = [words for words in body if words[0] == "registers"]
    if len(counts) != 1 or len(counts[0]) != 2 or not counts[0][1].isdigit():
        raise ReportError("the clock section gives no register count")
    registers = int(counts[0][1])
    pins = [words for words in body if words[0] == "clock_pin"]
    if len(pins) + 1 != len(body):
        raise ReportError("the clock section holds a line that is neither a count nor a pin")
    if registers == 0 or len(pins) != registers:
        raise ReportError(f"{len(pins)} register clock pins listed for {registers} registers")
    bad = []
    for words in pins:
        clocks = words[2:]
        if len(clocks) != 1:
            bad.append(f"{words[1]} ({len(clocks)} clocks)")
            continue
        name, _, period = clocks[0].rpartition(":")
        if not name or abs(_number(period, f"period of {name}") * unit - period_ns) > 1e-6:
            bad.append(f"{words[1]} ({clocks[0]})")
    if bad:
        raise ReportError(f"{len(bad)} register clock pins not on one {period_ns} ns clock: "
                          + ", ".join(bad[:5]))
    return registers


def check_setup_clean(text):
    """check_setup's section must be empty: no unclocked or unconstrained pin, no loop."""
    body = [line for line in section(text, "check_setup") if line.strip()]
    if body:
        raise ReportError("check_setup: " + "; ".join(body[:5]))


def cell_usage(text):
    """Logic cells and their area in um2 from report_cell_usage, fill and tap cells left out."""
    rows = {}
    for name, count, area in re.findall(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*$", text, re.M):
        if name in rows:
            raise ReportError(f"cell usage lists {name} twice")
        rows[name] = (int(count), float(area))
    if "Total" not in rows:
        raise ReportError("cell usage has no total")
    count, area = rows.pop("Total")
    if sum(c for c, _ in rows.values()) != count:
        raise ReportError("cell usage rows do not add up to the total")
    for name in PHYSICAL_ONLY:
        c, a = rows.get(name, (0, 0.0))
        count, area = count - c, area - a
    if count <= 0:
        raise ReportError("no logic cells")
    return count, area


def total_power_mw(text):
    """Total power in mW from report_power's Total row (watts)."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", text, re.M)
    if len(found) != 1:
        raise ReportError(f"the report gives {len(found)} power totals, not one")
    internal, switching, leakage, total = (_number(v, "power") for v in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise ReportError("power total does not match its parts")
    return total * 1e3


def worst(values):
    """Least of the corners' slacks; every corner must be there."""
    values = list(values)
    if not values:
        raise ReportError("no corner timed")
    return min(values)


def drc_count(report_text, route_log):
    """Violations in the detailed router's DRC report, which must agree with its log.

    Every violation is a 'violation type:' line followed by its sources and a bbox on
    a layer. The router writes an empty report for a clean route, so the route log's
    last 'Number of violations' line must confirm the count."""
    lines = [line for line in report_text.splitlines() if line.strip()]
    count = 0
    for i, line in enumerate(lines):
        if line.startswith("violation type:"):
            count += 1
            block = lines[i + 1:i + 4]
            ends = next((j for j, l in enumerate(block) if l.startswith("violation type:")), len(block))
            if not any(re.match(r"\s+bbox = .* on Layer \S+", l) for l in block[:ends]):
                raise ReportError(f"violation {count} has no bbox on a layer")
        elif not line.startswith((" ", "\t")):
            raise ReportError(f"unexpected line in the DRC report: {line[:60]}")
    logged = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not re.search(r"Complete detail routing", route_log) or not logged:
        raise ReportError("the route log shows no finished detailed route")
    if int(logged[-1]) != count:
        raise ReportError(f"the DRC report holds {count} violations, the route log {logged[-1]}")
    return count
