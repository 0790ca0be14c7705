# ----------------------------------------------------------------------------
# test_faults.py    Planted faults in drawn cells patch both views
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def drawn_cells():
    makefile = (ROOT / "Makefile").read_text()
    match = re.search(r"^CELLS\s*=\s*(.+)$", makefile, re.MULTILINE)
    assert match, "Makefile has no CELLS line"
    return match.group(1).split()


def touched(patch):
    return re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.MULTILINE)


def test_every_cell_has_a_script():
    for cell in drawn_cells():
        assert (ROOT / "layout" / f"{cell}.py").is_file(), cell


@pytest.mark.parametrize("patch", FAULTS, ids=[patch.stem for patch in FAULTS])
def test_fault_says_it_is_planted(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")


# A slip in a drawn cell's schematic alone reaches only LVS's reference, so a
# circuit fault must make the same slip in the cell's layout script.
@pytest.mark.parametrize("patch", FAULTS, ids=[patch.stem for patch in FAULTS])
def test_circuit_fault_has_its_layout_twin(patch):
    files = touched(patch)
    assert files, f"{patch.name} changes no file"
    cells = set(drawn_cells())
    for path in files:
        match = re.fullmatch(r"circuit/(\w+)\.spice", path)
        if match and match.group(1) in cells:
            assert f"layout/{match.group(1)}.py" in files, f"{patch.name} leaves layout/{match.group(1)}.py alone"


@pytest.mark.parametrize("patch", FAULTS, ids=[patch.stem for patch in FAULTS])
def test_fault_applies(patch):
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
