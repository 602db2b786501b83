import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted({match for config in (ROOT / "signoff").glob("*.toml")
                  for match in re.findall(r'^patch = "(\S+)"', config.read_text(), re.M)})


def test_every_configuration_plants_faults():
    assert PATCHES, "no [[fault]] patch is listed in signoff/*.toml"


# signoff plants each fault in a copy of the tree, and a patch that no longer applies is an error
# there rather than a catch, so each is tried against the tree as it stands.
@pytest.mark.parametrize("patch", PATCHES)
def test_fault_patch_applies_and_says_what_it_is(patch):
    path = ROOT / patch
    assert path.read_text().startswith("Deliberate test bug"), f"{patch} must open by saying it is a deliberate test bug"
    assert shutil.which("patch"), "patch is not on PATH"
    result = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(ROOT), "-i", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
