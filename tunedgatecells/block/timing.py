"""Readers of a routed block's timing, power, synthesis, repair and metrics reports, and the gain between two runs."""

import fnmatch
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from tunedgatecells.block.router_check import RouterError, instance_cells

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROW = re.compile(rf"^\s*((?:{NUMBER}\s+){{0,4}}{NUMBER})\s+(?:([\^v])\s+)?(\S.*)$")
PIN = re.compile(r"^(\S+)/([A-Za-z_][A-Za-z0-9_]*) \(([A-Za-z_][A-Za-z0-9_]*)\)$")
PORT = re.compile(r"^(\S+) \((in|out)\)$")
LABEL = re.compile(r"^(clock \S+ \((rise|fall) edge\)|clock source latency|clock network delay \((propagated|ideal)\)"
                   r"|input external delay)$")
HEADER = re.compile(r"^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description$")
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)$")
WORST = re.compile(rf"^worst slack max ({NUMBER})$")
TNS = re.compile(rf"^tns max ({NUMBER})$")
POWER_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
POWER_UNITS = re.compile(r"^Power\s+Power\s+Power\s+Power \(Watts\)$")
POWER_ROW = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
POWER_SHARES = re.compile(rf"^(?:{NUMBER}%\s+){{2}}{NUMBER}%$")
RULE = re.compile(r"^-{20,}$")
TOLERANCE = 1.5e-4
METRIC_AREA = "finish__design__instance__area__stdcell"
LIBERTY_FRONTEND = re.compile(r"^\d+(?:\.\d+)*\. Executing Liberty frontend: (\S+)$")
REPAIR_COMMAND = re.compile(r"^repair_timing(?:\s|$)")
SETUP_FOUND = re.compile(r"^\[INFO RSZ-0094\] Found (\d+) endpoints with setup violations\.$")
SETUP_NONE = re.compile(r"^\[INFO RSZ-0098\] No setup violations found$")
REPAIRING = re.compile(r"^\[INFO RSZ-0099\] Repairing (\d+) out of (\d+) \(\d+\.\d+%\) violating endpoints\.\.\.$")


class TimingError(RouterError):
    """A timing, power, synthesis or metrics report that cannot be read."""


@dataclass
class Stage:
    pin: str
    cell: str | None
    delay: float
    time: float
    edge: str | None = None
    values: tuple[float, ...] = ()


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    group: str
    stages: list[Stage] = field(default_factory=list)
    arrival: float | None = None
    required: float | None = None
    slack: float | None = None
    capture: list[Stage] = field(default_factory=list)

    def instances(self) -> dict[str, str]:
        """Each instance on the data path with its cell, in path order."""
        found: dict[str, str] = {}
        for stage in self.stages:
            if stage.cell is not None:
                found.setdefault(stage.pin.rsplit("/", 1)[0], stage.cell)
        return found


@dataclass
class Power:
    internal: float
    switching: float
    leakage: float
    total: float


@dataclass
class StaReport:
    corner: str
    paths: list[TimingPath]
    worst_slack: float
    tns: float
    power: Power | None
    liberty: list[str] = field(default_factory=list)

    @property
    def worst_path(self) -> TimingPath:
        return min(self.paths, key=lambda path: path.slack)


def _lines(path: Path, what: str) -> list[str]:
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TimingError(f"cannot read the {what} {path}: {error}") from None


def _path_section(lines: list[str], start: int, where) -> tuple[TimingPath, int]:
    """One path of report_checks -format full_clock_expanded, from its Startpoint line."""
    startpoint = lines[start][len("Startpoint: "):].strip()
    index = start + 1
    if index < len(lines) and lines[index].startswith(" ") and lines[index].strip().startswith("("):
        index += 1
    if index >= len(lines) or not lines[index].startswith("Endpoint: "):
        raise TimingError(f"{where(index)}: expected the endpoint of the path from {startpoint}")
    endpoint = lines[index][len("Endpoint: "):].strip()
    index += 1
    if index < len(lines) and lines[index].startswith(" ") and lines[index].strip().startswith("("):
        index += 1
    group = re.match(r"^Path Group: (\S+)$", lines[index]) if index < len(lines) else None
    kind = re.match(r"^Path Type: (\S+)$", lines[index + 1]) if index + 1 < len(lines) else None
    if group is None or kind is None:
        raise TimingError(f"{where(index)}: expected the path group and type of the path to {endpoint}")
    if kind.group(1) != "max":
        raise TimingError(f"{where(index + 1)}: a {kind.group(1)} path, the reader takes setup (max) paths")
    path = TimingPath(startpoint, endpoint, group.group(1))
    index += 2
    while index < len(lines) and not lines[index].strip():
        index += 1
    if index + 1 >= len(lines) or not HEADER.match(lines[index].strip()) or not RULE.match(lines[index + 1]):
        raise TimingError(f"{where(index)}: expected the column header of the path to {endpoint}")
    index += 2

    section = "arrival"
    while index < len(lines):
        line = lines[index]
        number = index
        index += 1
        if not line.strip():
            if section == "arrival" and path.arrival is not None:
                section = "required"
            continue
        if RULE.match(line):
            continue
        slack = SLACK.match(line)
        if slack:
            if path.arrival is None or path.required is None:
                raise TimingError(f"{where(number)}: slack before the arrival and required times")
            path.slack = float(slack.group(1))
            summed = sum(stage.delay for stage in path.stages)
            if abs(summed - path.arrival) > TOLERANCE + 5e-5 * len(path.stages):
                raise TimingError(f"{where(number)}: the stage delays of the path to {endpoint} add to "
                                  f"{summed:.4f}, its arrival time is {path.arrival}")
            if abs(path.required - path.arrival - path.slack) > TOLERANCE:
                raise TimingError(f"{where(number)}: slack {path.slack} is not required {path.required} "
                                  f"less arrival {path.arrival}")
            if (slack.group(2) == "VIOLATED") != (path.slack < 0):
                raise TimingError(f"{where(number)}: slack {path.slack} marked {slack.group(2)}")
            return path, index
        row = ROW.match(line)
        if row is None:
            raise TimingError(f"{where(number)}: unparsed path line: {line}")
        values = [float(value) for value in row.group(1).split()]
        description = row.group(3).strip()
        if description == "data arrival time":
            if len(values) != 1:
                raise TimingError(f"{where(number)}: unparsed arrival line: {line}")
            if section == "arrival":
                path.arrival = values[0]
            elif section == "summary" and abs(values[0] + path.arrival) > TOLERANCE:
                raise TimingError(f"{where(number)}: arrival {-values[0]} in the summary, {path.arrival} above")
            continue
        if description == "data required time":
            if len(values) != 1:
                raise TimingError(f"{where(number)}: unparsed required line: {line}")
            if section == "required":
                path.required, section = values[0], "summary"
            continue
        if section != "arrival" or path.arrival is not None:
            if section == "summary":
                raise TimingError(f"{where(number)}: unparsed summary line: {line}")
            pin = PIN.match(description)
            if section == "required" and pin and len(values) >= 2:
                path.capture.append(Stage(f"{pin.group(1)}/{pin.group(2)}", pin.group(3), values[-2], values[-1],
                                          row.group(2), tuple(values)))
            continue
        if len(values) < 2:
            raise TimingError(f"{where(number)}: a stage without delay and time: {line}")
        pin = PIN.match(description)
        port = PORT.match(description)
        if not (pin or port or LABEL.match(description)):
            raise TimingError(f"{where(number)}: unparsed stage: {line}")
        path.stages.append(Stage(description if pin is None else f"{pin.group(1)}/{pin.group(2)}",
                                 pin.group(3) if pin else None, values[-2], values[-1], row.group(2), tuple(values)))
        if (pin or port) and row.group(2) is None:
            raise TimingError(f"{where(number)}: a pin without a transition: {line}")
    raise TimingError(f"{where(len(lines))}: the path to {endpoint} is cut off")


def read_sta(path: Path) -> StaReport:
    """The report that blocks/peakfind/sta.tcl writes: setup paths, worst slack, TNS and, at typ, power."""
    lines = _lines(path, "timing report")
    where = lambda index: f"{path}:{index + 1}"
    corner = None
    liberty: list[str] = []
    paths: list[TimingPath] = []
    worst = tns = None
    power = None
    ended = False
    index = 0
    while index < len(lines):
        line = lines[index].rstrip()
        if ended:
            raise TimingError(f"{where(index)}: text after the end of the report: {line}")
        if not line.strip():
            index += 1
            continue
        match = re.match(r"^peakfind corner (\w+)$", line)
        if match:
            if corner is not None:
                raise TimingError(f"{where(index)}: a second corner line")
            corner = match.group(1)
            index += 1
            continue
        if corner is None:
            raise TimingError(f"{where(index)}: the report does not start with its corner: {line}")
        match = re.match(r"^peakfind liberty (\S+)$", line)
        if match:
            if paths or worst is not None:
                raise TimingError(f"{where(index)}: a Liberty file named after the timing")
            liberty.append(match.group(1))
            index += 1
            continue
        if line.startswith("Startpoint: "):
            found, index = _path_section(lines, index, where)
            paths.append(found)
            continue
        if WORST.match(line):
            worst = float(WORST.match(line).group(1))
        elif TNS.match(line):
            tns = float(TNS.match(line).group(1))
        elif POWER_HEADER.match(line.strip()):
            power, index = _power(lines, index, where)
            continue
        elif line == "peakfind end":
            ended = True
        else:
            raise TimingError(f"{where(index)}: unparsed line: {line}")
        index += 1

    missing = [name for name, value in (("corner", corner), ("Liberty file", liberty or None), ("setup path", paths or None),
                                        ("worst slack", worst), ("total negative slack", tns)) if value is None]
    if missing:
        raise TimingError(f"{path}: no {', '.join(missing)} in the report")
    if not ended:
        raise TimingError(f"{path}: the report is cut off before its end line")
    report = StaReport(corner, paths, worst, tns, power, liberty)
    if abs(report.worst_path.slack - worst) > TOLERANCE:
        raise TimingError(f"{path}: worst slack {worst}, but the least path slack is {report.worst_path.slack}")
    if not slacks_agree(worst, tns):
        raise TimingError(f"{path}: total negative slack {tns} does not agree with worst slack {worst}")
    return report


def slacks_agree(worst: float, tns: float) -> bool:
    """No negative slack gives a TNS of zero; otherwise the TNS is at most the worst slack."""
    if worst >= 0:
        return abs(tns) <= TOLERANCE
    return tns <= worst + TOLERANCE


def _power(lines: list[str], index: int, where) -> tuple[Power, int]:
    if index + 2 >= len(lines) or not POWER_UNITS.match(lines[index + 1].strip()) or not RULE.match(lines[index + 2]):
        raise TimingError(f"{where(index)}: expected the units and rule of the power table")
    index += 3
    groups = {}
    while index < len(lines) and not RULE.match(lines[index]):
        row = POWER_ROW.match(lines[index].strip())
        if row is None:
            raise TimingError(f"{where(index)}: unparsed power line: {lines[index]}")
        groups[row.group(1)] = [float(row.group(number)) for number in range(2, 6)]
        index += 1
    if index + 2 >= len(lines):
        raise TimingError(f"{where(index)}: the power table is cut off")
    total = POWER_ROW.match(lines[index + 1].strip())
    if total is None or total.group(1) != "Total" or not POWER_SHARES.match(lines[index + 2].strip()):
        raise TimingError(f"{where(index + 1)}: expected the power table's total and shares")
    values = [float(total.group(number)) for number in range(2, 6)]
    if not groups:
        raise TimingError(f"{where(index)}: the power table has no groups")
    for column in range(4):
        summed = sum(row[column] for row in groups.values())
        if abs(summed - values[column]) > 1e-3 * max(abs(values[column]), 1e-12):
            raise TimingError(f"{where(index + 1)}: power groups add to {summed:g} W, the total says {values[column]:g} W")
    if abs(values[0] + values[1] + values[2] - values[3]) > 1e-3 * values[3]:
        raise TimingError(f"{where(index + 1)}: internal, switching and leakage power do not add to the total")
    return Power(*values), index + 3


@dataclass
class SynthesisRead:
    yosys: list[str]
    abc: list[str]


def read_synthesis(canonicalize_log: Path, yosys_log: Path, liberty: Path, cells: list[str]) -> SynthesisRead:
    """Where Yosys read LIBERTY and where ABC was given it, with none of CELLS kept from use."""
    wanted = Path(liberty).resolve()
    read = []
    for number, line in enumerate(_lines(canonicalize_log, "synthesis log"), start=1):
        match = LIBERTY_FRONTEND.match(line.strip())
        if match and Path(match.group(1)).resolve() == wanted:
            read.append(f"{canonicalize_log}:{number}")
    mapped = []
    pending = None
    for number, line in enumerate(_lines(yosys_log, "synthesis log"), start=1):
        words = line.split()
        if words[:1] == ["abc"] and "-liberty" in words:
            libraries = [Path(words[place + 1]).resolve() for place, word in enumerate(words[:-1]) if word == "-liberty"]
            kept = [words[place + 1] for place, word in enumerate(words[:-1]) if word == "-dont_use"]
            barred = sorted(cell for cell in cells if any(fnmatch.fnmatchcase(cell, pattern) for pattern in kept))
            if barred:
                raise TimingError(f"{yosys_log}:{number}: ABC is told not to use {', '.join(barred)}")
            pending = f"{yosys_log}:{number}" if wanted in libraries else None
        elif pending and re.match(r"^\d+(?:\.\d+)*\. Executed ABC\.$", line.strip()):
            mapped.append(pending)
            pending = None
    failures = []
    if not read:
        failures.append(f"Yosys never read {liberty} ({canonicalize_log})")
    if not mapped:
        failures.append(f"ABC never ran with {liberty} ({yosys_log})")
    if failures:
        raise TimingError("; ".join(failures))
    return SynthesisRead(read, mapped)


def read_area(path: Path) -> float:
    """Standard-cell area of the final design, fill cells apart, from the flow's metrics."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TimingError(f"cannot read the metrics {path}: {error}") from None
    value = data.get(METRIC_AREA) if isinstance(data, dict) else None
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise TimingError(f"{path}: no positive figure {METRIC_AREA}")
    return float(value)


def read_repair(path: Path) -> int:
    """The violating setup endpoints that the one repair_timing call of an OpenROAD log started from."""
    count = None
    pending = False
    for number, line in enumerate(_lines(path, "log"), start=1):
        where = f"{path}:{number}"
        if REPAIR_COMMAND.match(line):
            if pending or count is not None:
                raise TimingError(f"{where}: a second repair_timing in the log, the reader takes one")
            pending = True
        elif "RSZ-0094" in line or "RSZ-0098" in line:
            found, none = SETUP_FOUND.match(line), SETUP_NONE.match(line)
            if found is None and none is None:
                raise TimingError(f"{where}: unparsed setup count: {line}")
            if not pending:
                raise TimingError(f"{where}: a setup count outside repair_timing")
            count, pending = int(found.group(1)) if found else 0, False
        elif "RSZ-0099" in line:
            repairing = REPAIRING.match(line)
            if repairing is None:
                raise TimingError(f"{where}: unparsed repair line: {line}")
            if count is None:
                raise TimingError(f"{where}: a repair line before the setup count")
            if int(repairing.group(2)) != count:
                raise TimingError(f"{where}: repairs {repairing.group(2)} endpoints, the setup count says {count}")
    if pending:
        raise TimingError(f"{path}: repair_timing gives no setup count; the log stops early")
    if count is None:
        raise TimingError(f"{path}: no repair_timing in the log")
    return count


@dataclass
class Resizing:
    ours: int
    resized: dict[str, list[str]]
    removed: list[str]
    taken: dict[str, list[str]]


def resizing(synthesis: Path, final: Path, cells: list[str]) -> Resizing:
    """Our instances of the synthesis netlist that the final netlist holds as another cell or not at all, and the
    instances that became one of ours."""
    before, after = instance_cells(synthesis), instance_cells(final)
    ours = sorted(name for name, cell in before.items() if cell in cells)
    resized = {name: [before[name], after[name]] for name in ours if name in after and after[name] != before[name]}
    removed = [name for name in ours if name not in after]
    taken = {name: [before[name], cell] for name, cell in sorted(after.items())
             if cell in cells and name in before and before[name] not in cells}
    return Resizing(len(ours), resized, removed, taken)


def gain(kit: float, cells: float, sense: str) -> float:
    """The cells run's gain over the kit run: positive when the cells run is better."""
    if sense == "higher":
        return cells - kit
    if sense == "lower":
        return kit - cells
    raise ValueError(f"unknown sense {sense!r}")


def spread(first: float, second: float) -> float:
    return abs(first - second)


def our_cells_on(path: TimingPath, cells: list[str]) -> dict[str, int]:
    counts: dict[str, int] = {}
    for cell in path.instances().values():
        if cell in cells:
            counts[cell] = counts.get(cell, 0) + 1
    return counts
