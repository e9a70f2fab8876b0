import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "uncoded.py"
GENERATE = ROOT / "tests" / "cases" / "uncoded" / "generate.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("uncoded")
    subprocess.run([sys.executable, str(GENERATE), str(folder)], check=True)
    return folder


def check(cases, layout, *options):
    result = subprocess.run(
        [sys.executable, str(CHECK), str(cases / f"{layout}.gds"), *options],
        capture_output=True,
        text=True,
    )
    return result.returncode, result.stdout.splitlines(), result.stderr


@pytest.mark.parametrize("layout, status, lines", [
    ("at_limit", 0, ["top: licon.9: 0 of 1 poly contacts fail, closest 0.110 um at (0.500, 0.915) um"]),
    ("short", 1, [
        "top: licon.9: poly contact at (0.500, 0.915) um lies 0.105 um from psdm, limit 0.110 um",
        "top: licon.9: 1 of 1 poly contacts fail, closest 0.105 um at (0.500, 0.915) um",
    ]),
    ("touching", 1, [
        "top: licon.9: poly contact at (0.500, 0.915) um touches psdm, limit 0.110 um",
        "top: licon.9: 1 of 1 poly contacts fail, closest 0.000 um at (0.500, 0.915) um",
    ]),
    ("overlap", 1, [
        "top: licon.9: poly contact at (0.500, 0.915) um overlaps psdm over (0.415,0.995;0.585,1) um",
        "top: licon.9: 1 of 1 poly contacts fail, closest overlapping at (0.500, 0.915) um",
    ]),
    ("diagonal_at_limit", 0, ["top: licon.9: 0 of 1 poly contacts fail, closest 0.110 um at (0.500, 0.915) um"]),
    ("diagonal_short", 1, [
        "top: licon.9: poly contact at (0.500, 0.915) um lies 0.105 um from psdm, limit 0.110 um",
        "top: licon.9: 1 of 1 poly contacts fail, closest 0.105 um at (0.500, 0.915) um",
    ]),
    ("hole_at_limit", 0, ["top: licon.9: 0 of 1 poly contacts fail, closest 0.110 um at (1.000, 1.000) um"]),
    ("hole_short", 1, [
        "top: licon.9: poly contact at (1.000, 1.000) um lies 0.105 um from psdm, limit 0.110 um",
        "top: licon.9: 1 of 1 poly contacts fail, closest 0.105 um at (1.000, 1.000) um",
    ]),
    ("diffusion_contact", 0, ["top: licon.9: 0 of 1 poly contacts fail, closest 0.110 um at (0.500, 0.915) um"]),
    ("no_gate", 0, ["top: licon.9: no gate and no poly contact"]),
])
def test_limit_is_exact(cases, layout, status, lines):
    result = check(cases, layout)
    assert result[:2] == (status, lines)


@pytest.mark.parametrize("layout, place", [("far_first", "(1.500, 0.765)"), ("near_first", "(0.500, 0.765)")])
def test_closest_of_two_in_either_order(cases, layout, place):
    status, lines, _ = check(cases, layout)
    assert status == 0
    assert lines == [f"top: licon.9: 0 of 2 poly contacts fail, closest 0.150 um at {place} um"]


@pytest.mark.parametrize("layout, options, cause", [
    ("gate_only", [], "gate_only.gds: top has gates but no poly contact"),
    ("gate_without_psdm", [], "gate_without_psdm.gds: top has gates but no psdm (94/20)"),
    ("empty", [], "empty.gds: the layout file is empty"),
    ("garbled", [], "garbled.gds: cannot read the layout"),
    ("nothing", [], "nothing.gds: cannot read the layout"),
    ("two_tops", [], "two_tops.gds: expected one top cell, found"),
    ("at_limit", ["--cell", "nowhere"], "at_limit.gds: the layout has no cell nowhere"),
])
def test_failure_names_its_cause(cases, layout, options, cause):
    status, lines, err = check(cases, layout, *options)
    assert status == 2
    assert not any("licon.9" in line for line in lines)
    assert err.startswith("checks/uncoded.py: ")
    assert cause in err
