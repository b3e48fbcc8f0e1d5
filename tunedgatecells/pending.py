"""signoff/pending rows, and `make lclayout`'s verdict on a study cell."""

import json
import sys
from pathlib import Path

PENDING = Path("signoff/pending")
STUDY_PINS = "library:generator:lclayout:pins:"


def rows(path: Path = PENDING) -> dict[str, str]:
    """Reason of every row, by key."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        parts = line.split(maxsplit=1)
        if len(parts) < 2:
            raise ValueError(f"{path}:{number}: row {parts[0]} gives no reason")
        if parts[0] in found:
            raise ValueError(f"{path}:{number}: row {parts[0]} stands twice")
        found[parts[0]] = parts[1].strip()
    return found


def read_record(path: Path) -> dict | None:
    """A generator record of `layout`, or None when there is none."""
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        return None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path} holds no record")
    return record


def judge_study(cell: str, status: int, listed: dict[str, str], record: dict | None) -> list[str]:
    """Problems of a cell that `layout --generator lclayout` left with exit STATUS and RECORD."""
    key = STUDY_PINS + cell
    if status not in (0, 1):
        return [f"{cell}: layout stopped with status {status}"]
    verdict = "PASS" if status == 0 else "FAIL"
    drawn = record is not None and (record.get("cell"), record.get("generator"), record.get("pins")) == (
        cell, "lclayout", verdict)
    if not drawn:
        return [f"{cell}: layout exited {status}, but no fresh record shows lclayout's cell with pins {verdict}"]
    if status == 0:
        return [f"{cell}: its pins pass but signoff/pending still lists {key}; remove the row"] if key in listed else []
    return [] if key in listed else [f"{cell}: its pins fail and signoff/pending does not list {key}"]


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3 or not arguments[1].isdecimal():
        print("usage: python -m tunedgatecells.pending CELL STATUS RECORD", file=sys.stderr)
        return 2
    cell, status, record_path = arguments[0], int(arguments[1]), Path(arguments[2])
    try:
        listed = rows()
        record = read_record(record_path)
    except ValueError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    problems = judge_study(cell, status, listed, record)
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    if status == 1 and not problems:
        print(f"{cell}: pins fail, listed: {listed[STUDY_PINS + cell]}")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
