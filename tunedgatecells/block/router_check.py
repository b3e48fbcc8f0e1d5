"""The router check of a routed block: pin access and final violations from OpenROAD, and our cells' counts."""

import argparse
import json
import re
import sys
from collections import Counter
from dataclasses import asdict, dataclass, field
from pathlib import Path

from tunedgatecells.block.allcells import COPIES
from tunedgatecells.expr import InputError


MESSAGE = re.compile(r"^\[(INFO|WARNING|ERROR|CRITICAL) ([A-Z]{3})-(\d{4})\] (.*)$")
STATISTIC = re.compile(r"^#(\w+(?: +\w+)?)\s*= (\d+)$")
VIOLATIONS = re.compile(r"^\s*Number of violations = (\d+)\.$")
ANTENNA = re.compile(r"^Found (\d+) (net|pin) violations\.$")
NO_ACCESS = re.compile(r"\bno (access points?|ap) (for|found)\b|(does not have|without) (any |valid )?access points?",
                       re.IGNORECASE)
NO_ACCESS_COUNTS = ("stdCellPinNoAp", "macroNoAp")

VIOLATION_TYPE = re.compile(r"^violation type: (\S.*)$")
SOURCES = re.compile(r"^\tsrcs:(.*)$")
INFORMATION = re.compile(r"^\t(comment|congestion information): .*$")
BOX = re.compile(r"^\tbbox = \((-?[\d.]+), (-?[\d.]+)\) - \((-?[\d.]+), (-?[\d.]+)\) on Layer (\S+)$")

TOKEN = re.compile(r"\\\S+|//[^\n]*|/\*.*?\*/|\(\*.*?\*\)|[A-Za-z_][A-Za-z0-9_$]*|\d+'[sS]?[bdhoBDHO][0-9a-fA-FxzXZ_?]+|\d+|\S",
                   re.DOTALL)
COMMENT = re.compile(r"//|/\*|\(\*")
DECLARATIONS = {"input", "output", "inout", "wire", "assign", "supply0", "supply1", "tri"}


class RouterError(InputError):
    """A log, report or netlist that the router check cannot read."""


@dataclass
class LogFigures:
    drt0073: list[str] = field(default_factory=list)
    no_access: list[str] = field(default_factory=list)
    pins_without_access: int = 0
    pin_access_runs: int = 0
    final_violations: int | None = None
    antenna: dict[str, int] = field(default_factory=dict)


@dataclass
class Verdict:
    drt0073: int
    pins_without_access: int
    final_violations: int
    antenna_violations: int
    counts: dict[str, int]
    failures: list[str]

    @property
    def passed(self) -> bool:
        return not self.failures


def _text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RouterError(f"cannot read the {what} {path}: {error}") from None


def read_log(path: Path, routed: bool) -> LogFigures:
    """Pin access of an OpenROAD log; with ROUTED, also the last violation count of detailed routing."""
    figures = LogFigures()
    access_open = False
    access_counts: dict[str, int] = {}
    routing = "not started"
    for number, line in enumerate(_text(path, "log").splitlines(), start=1):
        where = f"{path}:{number}"
        message = MESSAGE.match(line)
        if line.startswith("[") and message is None:
            raise RouterError(f"{where}: unparsed message line: {line}")
        statistic = STATISTIC.match(line)
        if line.startswith("#") and statistic is None:
            raise RouterError(f"{where}: unparsed statistic line: {line}")
        if "DRT-0073" in line:
            if message is None:
                raise RouterError(f"{where}: DRT-0073 outside a message line: {line}")
            figures.drt0073.append(line)
        elif NO_ACCESS.search(line):
            figures.no_access.append(line)

        if message:
            tool, code = message.group(2), int(message.group(3))
            if tool == "DRT" and code == 149 and routed:
                routing, figures.final_violations, figures.antenna = "not started", None, {}
            elif tool == "DRT" and code == 165:
                if access_open:
                    raise RouterError(f"{where}: pin access starts again before it completed")
                access_open, access_counts = True, {}
            elif tool == "DRT" and code == 166:
                if not access_open:
                    raise RouterError(f"{where}: pin access completes without a start")
                missing = [name for name in NO_ACCESS_COUNTS if name not in access_counts]
                if missing:
                    raise RouterError(f"{where}: pin access ends without #{' #'.join(missing)}")
                figures.pins_without_access += sum(access_counts[name] for name in NO_ACCESS_COUNTS)
                figures.pin_access_runs += 1
                access_open = False
            elif tool == "DRT" and code == 194:
                routing, figures.final_violations, figures.antenna = "started", None, {}
            elif tool == "DRT" and code == 198:
                if routing != "started":
                    raise RouterError(f"{where}: detailed routing completes without a start")
                routing = "complete"
            elif tool == "DRT" and code == 199:
                count = VIOLATIONS.match(message.group(4))
                if count is None:
                    raise RouterError(f"{where}: unparsed violation count: {line}")
                if routing == "started":
                    figures.final_violations = int(count.group(1))
            elif tool == "ANT" and code in (1, 2):
                count = ANTENNA.match(message.group(4))
                if count is None:
                    raise RouterError(f"{where}: unparsed antenna count: {line}")
                if routing == "complete":
                    figures.antenna[count.group(2)] = int(count.group(1))
        elif statistic and access_open:
            name = statistic.group(1)
            if name in access_counts:
                raise RouterError(f"{where}: #{name} twice in one pin access")
            access_counts[name] = int(statistic.group(2))

    if access_open:
        raise RouterError(f"{path}: pin access never completes; the log stops early")
    if figures.pin_access_runs == 0:
        raise RouterError(f"{path}: no pin access in the log")
    if routed:
        if routing != "complete":
            state = "never completes" if routing == "started" else "is not in the log"
            raise RouterError(f"{path}: detailed routing {state}")
        if figures.final_violations is None:
            raise RouterError(f"{path}: the last detailed routing gives no violation count")
        if set(figures.antenna) != {"net", "pin"}:
            raise RouterError(f"{path}: no antenna check of nets and pins after the last detailed routing")
    return figures


def read_report(path: Path) -> list[dict]:
    """Violations of a detailed-routing DRC report; an empty report holds none."""
    violations: list[dict] = []
    expected = "type"
    for number, line in enumerate(_text(path, "DRC report").splitlines(), start=1):
        where = f"{path}:{number}"
        if expected == "type":
            match = VIOLATION_TYPE.match(line)
            if match is None:
                raise RouterError(f"{where}: unparsed report line: {line}")
            violations.append({"type": match.group(1)})
            expected = "sources"
        elif expected == "sources":
            if SOURCES.match(line) is None:
                raise RouterError(f"{where}: expected the sources of a violation: {line}")
            violations[-1]["sources"] = line.split()[1:]
            expected = "box"
        elif INFORMATION.match(line):
            continue
        else:
            match = BOX.match(line)
            if match is None:
                raise RouterError(f"{where}: expected the box of a violation: {line}")
            violations[-1]["box"] = [float(match.group(index)) for index in range(1, 5)]
            violations[-1]["layer"] = match.group(5)
            expected = "type"
    if expected != "type":
        raise RouterError(f"{path}: the last violation is cut off")
    return violations


def _statements(text: str, path: Path):
    tokens = [token for token in TOKEN.findall(text) if not COMMENT.match(token)]
    statement: list[str] = []
    depth = 0
    for token in tokens:
        if token == "endmodule" and not statement:
            yield [token]
            continue
        statement.append(token)
        if token == "(":
            depth += 1
        elif token == ")":
            depth -= 1
            if depth < 0:
                raise RouterError(f"{path}: unbalanced parentheses")
        elif token == ";" and depth == 0:
            yield statement
            statement = []
    if statement:
        raise RouterError(f"{path}: the netlist ends inside a statement: {' '.join(statement[:6])}")


def count_cells(path: Path) -> dict[str, int]:
    """Instances of each cell type in a flat gate-level Verilog netlist."""
    return dict(Counter(instance_cells(path).values()))


def instance_cells(path: Path) -> dict[str, str]:
    """Each instance of a flat gate-level Verilog netlist with its cell, escaped names without their backslash."""
    cells: dict[str, str] = {}
    modules = 0
    inside = False
    for statement in _statements(_text(path, "netlist"), path):
        head = statement[0]
        if head == "module":
            if inside:
                raise RouterError(f"{path}: module {statement[1]} starts inside another")
            modules += 1
            inside = True
        elif head == "endmodule":
            if not inside:
                raise RouterError(f"{path}: endmodule without a module")
            inside = False
        elif not inside:
            raise RouterError(f"{path}: statement outside a module: {' '.join(statement[:6])}")
        elif head in DECLARATIONS:
            continue
        elif (len(statement) >= 4 and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", head)
              and re.fullmatch(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*", statement[1]) and statement[2] == "("
              and statement[-2] == ")"):
            name = statement[1].removeprefix("\\")
            if name in cells:
                raise RouterError(f"{path}: instance {name} twice")
            cells[name] = head
        else:
            raise RouterError(f"{path}: unparsed statement: {' '.join(statement[:8])}")
    if inside:
        raise RouterError(f"{path}: the last module has no endmodule")
    if modules != 1:
        raise RouterError(f"{path}: {modules} modules; the check reads one flat module")
    return cells


def judge(logs: list[LogFigures], violations: list[dict], counts: dict[str, int], cells: list[str],
          copies: int = COPIES) -> Verdict:
    if not cells:
        raise RouterError("no cells to count")
    failures = []
    drt0073 = sum(len(log.drt0073) for log in logs)
    no_access_lines = sum(len(log.no_access) for log in logs)
    pins_without_access = sum(log.pins_without_access for log in logs)
    if drt0073:
        failures.append(f"{drt0073} DRT-0073 lines, the first: {next(line for log in logs for line in log.drt0073)}")
    if pins_without_access:
        failures.append(f"{pins_without_access} pins without an access point in the pin access statistics")
    if no_access_lines:
        failures.append(f"{no_access_lines} log lines name a pin without an access point, the first: "
                        f"{next(line for log in logs for line in log.no_access)}")
    finals = [log.final_violations for log in logs if log.final_violations is not None]
    if not finals:
        raise RouterError("no log gives the final violation count of detailed routing")
    if finals[-1] != len(violations):
        raise RouterError(f"the DRC report holds {len(violations)} violations and the router's log ends with {finals[-1]}")
    antenna = sum(log.antenna.get(kind, 0) for log in logs for kind in ("net", "pin"))
    if antenna:
        failures.append(f"{antenna} antenna violations after the last detailed routing")
    if violations:
        first = violations[0]
        failures.append(f"{len(violations)} violations in the final DRC report, the first: {first['type']} "
                        f"on {first['layer']} at {first['box']}")
    found = {cell: counts.get(cell, 0) for cell in cells}
    for cell, count in sorted(found.items(), key=lambda item: (item[1], item[0])):
        if count < copies:
            failures.append(f"{cell} has {count} instances in the final netlist, fewer than {copies}")
    return Verdict(drt0073, pins_without_access + no_access_lines, len(violations), antenna, found, failures)


def check(pin_log: Path, route_log: Path, report: Path, netlist: Path, cells: list[str],
          copies: int = COPIES) -> Verdict:
    logs = [read_log(pin_log, routed=False), read_log(route_log, routed=True)]
    return judge(logs, read_report(report), count_cells(netlist), cells, copies)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tunedgatecells.block.router_check",
                                     description="Judge a routed block from OpenROAD's logs, its final DRC "
                                                 "report and its final netlist.")
    parser.add_argument("--pin-log", type=Path, required=True, help="the global routing log, with pin access")
    parser.add_argument("--route-log", type=Path, required=True, help="the detailed routing log")
    parser.add_argument("--report", type=Path, required=True, help="the final DRC report of detailed routing")
    parser.add_argument("--netlist", type=Path, required=True, help="the final Verilog netlist")
    parser.add_argument("--output", type=Path, help="write the verdict as JSON")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        verdict = check(arguments.pin_log, arguments.route_log, arguments.report, arguments.netlist, arguments.cells)
    except RouterError as error:
        print(f"router check: FAIL: {error}", file=sys.stderr)
        return 2
    if arguments.output:
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(json.dumps({**asdict(verdict), "passed": verdict.passed}, indent=2) + "\n")
    print(f"router check: DRT-0073 {verdict.drt0073}, pins without an access point {verdict.pins_without_access}, "
          f"final violations {verdict.final_violations}, antenna violations {verdict.antenna_violations}")
    print("router check: instances " + ", ".join(f"{cell} {count}" for cell, count in verdict.counts.items()))
    for failure in verdict.failures:
        print(f"router check: FAIL: {failure}")
    print(f"router check: {'PASS' if verdict.passed else 'FAIL'}")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
