"""`make library`: cells/, the sign-off cell list and the pending list agree."""

import sys
import tomllib
from pathlib import Path

from tunedgatecells.expr import InputError
from tunedgatecells.pending import PENDING, rows

CONFIG = Path("signoff/tunedgatecells.toml")


def sources(folder: Path = Path("cells")) -> set[str]:
    return {path.stem for path in folder.glob("*.toml")}


def signed_off(config: Path = CONFIG) -> set[str]:
    try:
        cells = tomllib.loads(config.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise InputError(f"cannot read [library] cells from {config}: {error}") from None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise InputError(f"{config}: [library] cells is not a list of names")
    return set(cells)


def pending_cells(path: Path = PENDING) -> set[str]:
    return {key.removeprefix("library:cell:") for key in rows(path) if key.startswith("library:cell:")}


def judge(built: set[str], listed: set[str], pending: set[str]) -> list[str]:
    """A cell with a source but not signed off is a network whose drawing is pending; a signed-off cell is drawn."""
    problems = []
    for cell in sorted(built - listed - pending):
        problems.append(f"{cell} has cells/{cell}.toml but is neither in the sign-off [library] cells "
                        f"nor pending as library:cell:{cell}")
    for cell in sorted(listed - built):
        problems.append(f"{cell} is signed off but has no cells/{cell}.toml")
    for cell in sorted(listed & pending):
        problems.append(f"{cell} is signed off but signoff/pending still says library:cell:{cell}")
    return problems


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    try:
        if arguments == ["--cells"]:
            print(" ".join(sorted(signed_off())))
            return 0
        if arguments:
            print(f"library: unknown arguments {' '.join(arguments)} (only --cells)", file=sys.stderr)
            return 2
        problems = judge(sources(), signed_off(), pending_cells())
    except ValueError as error:
        print(f"library: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"library: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
