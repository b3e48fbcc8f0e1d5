"""`make networks`: a network that fails its check must be a listed miss."""

import json
import sys
import tomllib
from pathlib import Path

MISSES = Path("tests/cases/misses.toml")


def listed(path: Path = MISSES) -> dict[str, str]:
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    misses = {}
    for entry in table.get("miss", []):
        if not isinstance(entry, dict) or not entry.get("cell") or not entry.get("reason"):
            raise ValueError(f"{path}: every [[miss]] needs a cell and a reason, got {entry!r}")
        misses[entry["cell"]] = entry["reason"]
    return misses


def verdicts(cells: list[str], folder: Path = Path("build/net")) -> dict[str, str]:
    found = {}
    for cell in cells:
        path = folder / f"{cell}.json"
        try:
            verdict = json.loads(path.read_text())["verdict"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise ValueError(f"cannot read the verdict of {cell} from {path}: {error}") from None
        if verdict not in ("PASS", "FAIL"):
            raise ValueError(f"{path}: verdict {verdict!r} is neither PASS nor FAIL")
        found[cell] = verdict
    return found


def judge(found: dict[str, str], misses: dict[str, str]) -> list[str]:
    """Problems: a failing network that is not listed, or a listed miss that now passes."""
    problems = []
    for cell, verdict in sorted(found.items()):
        if verdict == "FAIL" and cell not in misses:
            problems.append(f"{cell}: the network check fails and {cell} is not a listed miss")
        if verdict == "PASS" and cell in misses:
            problems.append(f"{cell}: listed as a miss but its network check passes; remove the entry")
    return problems


def main(argv=None) -> int:
    cells = sys.argv[1:] if argv is None else argv
    if not cells:
        print("networks: no cells given", file=sys.stderr)
        return 2
    try:
        found = verdicts(cells)
        misses = listed()
    except ValueError as error:
        print(f"networks: {error}", file=sys.stderr)
        return 2
    for cell, verdict in sorted(found.items()):
        note = f"  listed miss: {misses[cell]}" if cell in misses else ""
        print(f"{cell:<12} {verdict}{note}")
    problems = judge(found, misses)
    for problem in problems:
        print(f"networks: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
