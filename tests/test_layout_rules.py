import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))

from layout_case import read_case

SCRIPT = ROOT / "scripts" / "layout_rules.py"
BUILDER = ROOT / "tests" / "layout_case.py"
CASES = ROOT / "tests" / "cases" / "layout_rules"
CASE_FILES = sorted(CASES.glob("*.txt"))

LINE = re.compile(r"^(\S+)\s+(PASS|FAIL|ERROR)\s+(.*)$")


def imports_klayout(python):
    return subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0


@pytest.fixture(scope="module")
def python():
    """A Python with klayout.db: this one, else $PYTHON_EXE. Neither is a failure, not a skip."""
    if imports_klayout(sys.executable):
        return sys.executable
    other = os.environ.get("PYTHON_EXE")
    if other and imports_klayout(other):
        return other
    pytest.fail(f"klayout.db imports neither in {sys.executable} nor in PYTHON_EXE={other}")


def build(python, case, folder):
    subprocess.run([python, str(BUILDER), str(folder), str(case)], check=True)
    return folder / f"{case.stem}.gds"


@pytest.fixture(scope="module")
def built(python, tmp_path_factory):
    """Every case file as a GDS, built in one call to save starting KLayout for each."""
    folder = tmp_path_factory.mktemp("layout_rules")
    subprocess.run([python, str(BUILDER), str(folder)] + [str(case) for case in CASE_FILES], check=True)
    return folder


def run(python, gds, top="top", rules=()):
    command = [python, str(SCRIPT), str(gds), top]
    for rule in rules:
        command += ["--rule", rule]
    return subprocess.run(command, capture_output=True, text=True)


def lines(output):
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3))
    return found


@pytest.mark.parametrize("case", CASE_FILES, ids=[case.stem for case in CASE_FILES])
def test_case(case, python, built):
    expects = read_case(case).expects
    result = run(python, built / f"{case.stem}.gds", rules=[expect.rule for expect in expects])
    found = lines(result.stdout)
    assert len(found) == len(expects), result.stdout + result.stderr

    for expect in expects:
        status, text = found[expect.rule]
        assert status == expect.status, f"{expect.rule}: {status} {text}"
        if expect.rule == "LU.b":
            if expect.figures == ["none"]:
                assert ("no substrate tie" if status == "FAIL" else "no N+ Activ") in text
            else:
                worst = float(re.search(r"worst distance ([\d.]+) um", text).group(1))
                assert worst == pytest.approx(float(expect.figures[0]), abs=0.002)
        else:
            count = int(re.match(r"(\d+) violation", text).group(1))
            assert count == int(expect.figures[0]), text
            if len(expect.figures) > 1:
                least = float(re.search(r"least space ([\d.]+) um", text).group(1))
                assert least == pytest.approx(float(expect.figures[1]), abs=0.0005)

    failing = any(expect.status == "FAIL" for expect in expects)
    assert result.returncode == (1 if failing else 0)


def test_every_rule_prints_a_line(python, built):
    result = run(python, built / "lu_b_19p5_pass.gds")
    found = lines(result.stdout)
    assert list(found) == ["LU.b", "M1.e", "M1.f", "M2.e", "M3.e", "M4.e", "M5.e",
                           "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]
    assert all(status == "PASS" for status, _ in found.values())
    assert result.returncode == 0


@pytest.mark.parametrize("case, rule, place", [
    ("m1_e_run_1p1_fail", "M1.e", "at (1.550, 0.600) space 0.200 um run 1.100 um"),
    ("m1_e_jog_fail", "M1.e", "at (1.700, 0.600) space 0.190 um run 1.400 um"),
    ("m1_e_narrowed_run_1p1_fail", "M1.e", "at (4.450, 0.600) space 0.200 um run 1.100 um"),
    ("lu_b_gate_fail", "LU.b", "at (19.750, 0.500) N+ Activ beyond 20.00 um, 0.500 x 1.000 um"),
])
def test_places_are_listed(python, built, case, rule, place):
    result = run(python, built / f"{case}.gds", rules=[rule])
    assert place in result.stdout.splitlines()[1]


def test_missing_gds(python, tmp_path):
    result = run(python, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "PASS" not in result.stdout


def test_text_file_named_gds(python):
    result = run(python, CASES / "not_a_gds.gds")
    assert result.returncode != 0
    assert "not a GDS file" in result.stderr
    assert "PASS" not in result.stdout


def test_truncated_gds(python, tmp_path):
    gds = build(python, CASES / "lu_b_19p5_pass.txt", tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[:len(data) // 2])
    result = run(python, gds)
    assert result.returncode != 0
    assert "cannot read it as GDS" in result.stderr
    assert "PASS" not in result.stdout


def test_missing_top_cell(python, built):
    result = run(python, built / "lu_b_19p5_pass.gds", top="ldo_absent")
    assert result.returncode != 0
    assert "no cell ldo_absent (top cells: top)" in result.stderr


def test_empty_top_cell(python, tmp_path):
    case = tmp_path / "empty.txt"
    case.write_text("expect LU.b ERROR\ncell elsewhere\nMetal1 0 0 1 1\n")
    result = run(python, build(python, case, tmp_path))
    assert result.returncode != 0
    assert "cell top holds no shapes" in result.stderr


def test_no_activ(python, built):
    result = run(python, built / "m1_e_run_1p1_fail.gds", rules=["LU.b"])
    assert result.returncode == 2
    assert lines(result.stdout)["LU.b"] == ("ERROR", "no Activ in the cell, nothing to measure")
