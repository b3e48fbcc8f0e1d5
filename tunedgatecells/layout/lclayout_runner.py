"""Run LibreCell lclayout on one cell and judge its own verdicts."""

import os
import platform
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
LCLAYOUT_PYTHON = ROOT / ".venv-lclayout" / "bin" / "python"
LAUNCHER = Path(__file__).with_name("lclayout_launch.py")
TECH_FILE = ROOT / "tech" / "sg13g2_lclayout.py"

CLASS_NAMES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
ROUTE_ITERATIONS = 200
PLACEMENT_CANDIDATES = 2

DEVICE_LINE = re.compile(r"^(\s*[Mm]\S*(?:\s+\S+){4}\s+)(\S+)(\s.*)?$")
PARAMETER = re.compile(r"^[A-Za-z]\w*=\S+$")
LVS_VERDICT = re.compile(r"LVS result: (SUCCESS|FAILED)")


class CdlError(ValueError):
    pass


@dataclass
class LclayoutResult:
    name: str
    cdl: Path
    gds: Path
    log: Path
    exit_code: int | None = None
    wrote_gds: bool = False
    lvs_passed: bool = False
    reasons: list[str] = field(default_factory=list)

    @property
    def passed(self):
        return self.exit_code == 0 and self.wrote_gds and self.lvs_passed and not self.reasons

    @property
    def reason(self):
        return "; ".join(self.reasons)


def rename_device_classes(text):
    """The CDL text with the kit's MOS classes renamed for lclayout, and the device count."""
    lines = []
    devices = 0
    for number, line in enumerate(text.splitlines(keepends=True), start=1):
        stripped = line.strip()
        if not stripped or stripped[0] in "*.":
            lines.append(line)
            continue
        if stripped[0] == "+":
            raise CdlError(f"line {number}: continuation lines are not supported")
        if stripped[0] not in "Mm":
            raise CdlError(f"line {number}: only MOS devices are expected: {stripped}")

        match = DEVICE_LINE.match(line.rstrip("\r\n"))
        if match is None:
            raise CdlError(f"line {number}: device line needs four nets and a class: {stripped}")
        head, device_class, tail = match.group(1), match.group(2), match.group(3) or ""
        if device_class not in CLASS_NAMES:
            raise CdlError(f"line {number}: unknown device class {device_class}")
        for parameter in tail.split():
            if not PARAMETER.match(parameter):
                raise CdlError(f"line {number}: garbled parameter {parameter}")

        ending = line[len(line.rstrip("\r\n")):]
        lines.append(head + CLASS_NAMES[device_class] + tail + ending)
        devices += 1

    if devices == 0:
        raise CdlError("no device lines")
    return "".join(lines), devices


def write_lclayout_cdl(cdl_path, out_path):
    text, devices = rename_device_classes(Path(cdl_path).read_text())
    Path(out_path).write_text(text)
    return devices


def lvs_verdict(log_text):
    """True or False from lclayout's own LVS line, None when the log holds no single verdict."""
    verdicts = LVS_VERDICT.findall(log_text)
    if len(verdicts) != 1:
        return None
    return verdicts[0] == "SUCCESS"


ROUTING_START = "Start global routing."
ROUTED = re.compile(r"Global routing done in \d+ iterations")
LIMIT = re.compile(r"Failed to route: reached maximum iterations \((\d+)\)")
TRACEBACK = "Traceback (most recent call last):"
EXCEPTION_LINE = re.compile(r"[A-Za-z_][\w.]*(: .*)?")
NO_LAYOUT = "Exception: Failed to create layout"


def routings(log_text):
    """How each global routing in the log ended: "routed", "limit N" or "open"."""
    endings = []
    for line in log_text.splitlines():
        if ROUTING_START in line:
            endings.append("open")
        elif endings and endings[-1] == "open":
            if ROUTED.search(line):
                endings[-1] = "routed"
            elif match := LIMIT.search(line):
                endings[-1] = f"limit {match.group(1)}"
    return endings


def routed(log_text):
    """True when the log's last global routing finished and none was left open."""
    endings = routings(log_text)
    return bool(endings) and endings[-1] == "routed" and "open" not in endings


def exception_line(log_text):
    """The exception line of the log's last Python traceback, or None."""
    lines = log_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == TRACEBACK]
    if not starts:
        return None
    for line in lines[starts[-1] + 1:]:
        if line and not line[0].isspace():
            return line if EXCEPTION_LINE.fullmatch(line) else None
    return None


def ending(log_text):
    """Why an lclayout run that made no cell stopped, read from its log."""
    endings = routings(log_text)
    exception = exception_line(log_text)
    if exception == NO_LAYOUT and endings and all(item.startswith("limit ") for item in endings):
        limits = sorted({int(item.split()[1]) for item in endings})
        placements = len(endings)
        return (f"router stopped at {' and '.join(map(str, limits))} iterations with conflicts left "
                f"on {placements} placement{'s' if placements > 1 else ''}")
    if exception is not None:
        return f"lclayout crashed: {exception}"
    return "lclayout log not understood"


def gds_holds_cell(gds_path, name):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError:
        return False
    return layout.has_cell(name)


def run(name, cdl_path, out_dir):
    """Lay out NAME from CDL_PATH with lclayout into OUT_DIR."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    result = LclayoutResult(
        name=name,
        cdl=out_dir / f"{name}.lclayout.cdl",
        gds=out_dir / f"{name}.gds",
        log=out_dir / f"{name}.lclayout.log",
    )

    # Stale outputs
    for stale in (result.gds, out_dir / f"{name}.lef", result.log):
        stale.unlink(missing_ok=True)

    # Renamed schematic
    try:
        write_lclayout_cdl(cdl_path, result.cdl)
    except (CdlError, OSError) as error:
        result.reasons.append(f"schematic not usable: {error}")
        return result

    # lclayout
    if not os.access(LCLAYOUT_PYTHON, os.X_OK):
        result.reasons.append(f"lclayout not found: no interpreter at {LCLAYOUT_PYTHON}")
        return result
    setarch = shutil.which("setarch")
    if setarch is None:
        result.reasons.append("setarch not found")
        return result

    # Python 3.11 hashes None by its address, and lclayout's placer keeps sets of
    # tuples that hold None, so its placement follows address-space randomisation.
    # setarch -R turns that off for the run. lclayout draws no random numbers, so
    # the hash seed is the only other seed.
    command = [
        setarch, platform.machine(), "-R",
        str(LCLAYOUT_PYTHON), str(LAUNCHER),
        "--cell", name,
        "--netlist", str(result.cdl),
        "--tech", str(TECH_FILE),
        "--output-dir", str(out_dir),
        "--placer", "meta",
        "--signal-router", "dijkstra",
        "--route-max-iter", str(ROUTE_ITERATIONS),
        "--place-max-candidates", str(PLACEMENT_CANDIDATES),
    ]

    environment = dict(os.environ, PYTHONHASHSEED="0")
    with open(result.log, "w") as log:
        completed = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=out_dir)
    result.exit_code = completed.returncode
    log_text = result.log.read_text(errors="replace")

    # Verdicts
    if result.exit_code != 0:
        result.reasons.append(f"lclayout exited with status {result.exit_code}, {ending(log_text)}")
        return result
    if not routed(log_text):
        result.reasons.append("lclayout log not understood")
    result.wrote_gds = result.gds.is_file() and gds_holds_cell(result.gds, name)
    if not result.wrote_gds:
        result.reasons.append(f"no GDS with cell {name}")
    verdict = lvs_verdict(log_text)
    if verdict is None:
        result.reasons.append("no single LVS verdict in the lclayout log")
    elif not verdict:
        result.reasons.append("lclayout LVS failed")
    result.lvs_passed = bool(verdict)
    return result
