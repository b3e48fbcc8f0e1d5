import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PROBE = "import importlib, sys; importlib.import_module(sys.argv[1]); print(' '.join(sorted(sys.modules)))"


def loaded(module):
    run = subprocess.run([sys.executable, "-c", PROBE, module], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, f"importing {module} failed: {run.stderr}"
    modules = set(run.stdout.split())
    assert module in modules, f"no module list from importing {module}: {run.stdout!r}"
    return modules


@pytest.mark.parametrize("module", ["tunedgatecells.block.cuts", "tunedgatecells.block.peakfind",
                                    "tunedgatecells.source"])
def test_block_and_reader_do_not_import_the_command(module):
    assert "tunedgatecells.cli" not in loaded(module)


def test_probe_sees_the_command_when_it_is_imported():
    assert "tunedgatecells.cli" in loaded("tunedgatecells.cli")


def test_probe_fails_on_a_missing_module():
    with pytest.raises(AssertionError, match="importing tunedgatecells.nomodule failed"):
        loaded("tunedgatecells.nomodule")
