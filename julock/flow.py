import re
import shutil
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "julock_ctrl"
VARIANT = "base"
CORNERS = ("slow", "fast")
KEPT = ("6_final.gds", "6_final.odb")

ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M | re.I)
UNROUTED_TOTAL = re.compile(r"^unrouted nets = (\S+)\s*$", re.M)
UNROUTED_NET = re.compile(r"^unrouted net \S+\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
WORST_LIKE = re.compile(r"^worst slack", re.M)
CORE_AREA = re.compile(r"^core area = (\S+) um2\s*$", re.M)
CORE_LIKE = re.compile(r"^core area", re.M)
CELL_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+\d+(?:\.\d+)?\s*$")


class ReportError(ValueError):
    pass


def folders(work):
    """Report, log and result folders of the flow's work tree."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    work = Path(work)
    return work / "reports" / tail, work / "logs" / tail, work / "results" / tail


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def route_violations(log):
    """Violations left by the detailed router's last iteration, from its log."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("the detailed route log gives no count of violations")
    if "Complete detail routing" not in log:
        raise ReportError("the detailed route log does not reach the end of routing")
    return int(counts[-1])


def drc_entries(report):
    """Violations listed in the detailed router's final DRC report."""
    return len(DRC_ENTRY.findall(report))


def unrouted_nets(report):
    """Count of unrouted signal nets, checked against the nets the report lists."""
    totals = UNROUTED_TOTAL.findall(report)
    if len(totals) != 1:
        raise ReportError(f"the unrouted-net report gives {len(totals)} totals, expected one")
    try:
        total = int(totals[0])
    except ValueError:
        raise ReportError(f"the unrouted-net total {totals[0]!r} is not a count") from None
    listed = len(UNROUTED_NET.findall(report))
    if listed != total:
        raise ReportError(f"the unrouted-net report lists {listed} nets but gives {total}")
    return total


def worst_slack(report):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    found = WORST.findall(report)
    if len(found) != len(WORST_LIKE.findall(report)):
        raise ReportError("a worst-slack line does not parse")
    slack = {}
    for kind, text in found:
        if kind in slack:
            raise ReportError(f"worst slack {kind} is given twice")
        try:
            slack[kind] = float(text)
        except ValueError:
            raise ReportError(f"worst slack {kind} {text!r} is not a number") from None
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"no worst slack {kind} in the report")
    return slack["max"], slack["min"]


def corner_slack(report, corner):
    """Worst setup and hold slack in ns at a corner, checked against the report's own name."""
    named = re.findall(r"^corner (\S+)\s*$", report, re.M)
    if named != [corner]:
        raise ReportError(f"the {corner} report names corner {named}")
    return worst_slack(report)


def corner_worst(report, corner):
    """The smaller of setup and hold slack at a corner."""
    return min(corner_slack(report, corner))


def core_area(report):
    """Core area in um2 from the final database's report."""
    found = CORE_AREA.findall(report)
    if len(found) != 1 or len(CORE_LIKE.findall(report)) != 1:
        raise ReportError("the routed report gives no single core area")
    try:
        area = float(found[0])
    except ValueError:
        raise ReportError(f"the core area {found[0]!r} is not a number") from None
    if not area > 0:
        raise ReportError(f"the core area is {area}")
    return area


def cell_count(log):
    """Cells of the finished design but fill and tap cells, from the flow's cell type report."""
    start = log.rfind("Cell type report:")
    if start < 0:
        raise ReportError("the finish log has no cell type report")
    counts = {}
    for line in log[start:].splitlines()[1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise ReportError("the cell type report has no total")
    cells = counts["Total"] - counts.get("Fill cell", 0) - counts.get("Tap cell", 0)
    if cells <= 0:
        raise ReportError(f"the cell type report leaves {cells} cells")
    return cells


def prune(work):
    """Delete the flow's work tree but for the final GDS and database."""
    work = Path(work)
    _, _, results = folders(work)
    missing = [name for name in KEPT if not (results / name).is_file()]
    if missing:
        raise ReportError(f"the flow left no {', '.join(missing)} in {results}")
    for name in ("logs", "objects", "reports"):
        shutil.rmtree(work / name, ignore_errors=True)
    for path in results.iterdir():
        if path.name in KEPT:
            continue
        if path.is_dir() and not path.is_symlink():
            shutil.rmtree(path)
        else:
            path.unlink()
