import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "separation.py"
GENERATE = ROOT / "tests" / "cases" / "separation" / "generate.py"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("separation")
    subprocess.run([sys.executable, str(GENERATE), str(folder)], check=True)
    return folder


def check(cases, layout, table, *options):
    result = subprocess.run(
        [sys.executable, str(CHECK), str(cases / f"{layout}.gds"), str(cases / f"{table}.hardening.tcl"), *options],
        capture_output=True,
        text=True,
    )
    return result.returncode, result.stdout, result.stderr


def failed(result, *causes):
    status, out, err = result
    assert status != 0
    assert " ok" not in out
    for cause in causes:
        assert cause in err
    assert err.startswith("checks/separation.py: ")


@pytest.mark.parametrize("table, status, line", [
    ("distance_pass", 0, "A B any any distance 2.000 um limit 2.0 um ok"),
    ("distance_pass", 0, "E F any any distance 2.000 um limit 2.000 um ok"),
    ("distance_short", 1, "C D any any distance 1.995 um limit 2.0 um FAIL"),
    ("diagonal_short", 1, "G H any any distance 1.995 um limit 2.0 um FAIL"),
    ("reason", 0, "A B any any distance 2.000 um limit 2.0 um ok"),
])
def test_limit_is_exact(cases, table, status, line):
    result = check(cases, "distance", table)
    assert result[0] == status
    assert line in result[1].splitlines()
    assert result[1].splitlines()[-1].startswith(f"{status} of ")


@pytest.mark.parametrize("layout", ["several_near_first", "several_near_last"])
def test_least_of_several_shapes(cases, layout):
    status, out, _ = check(cases, layout, "several")
    assert status == 0
    assert out.splitlines() == [
        "A B any any distance 1.700 um limit 1.7 um ok",
        "B A any any distance 1.700 um limit 1.7 um ok",
        "0 of 2 rows fail",
    ]


def test_gate_does_not_join_source_to_drain(cases):
    status, out, _ = check(cases, "gate", "gate")
    assert status == 0
    assert out.splitlines()[0] == "S D any any distance 0.150 um limit 0.15 um ok"


def test_poly_contact_reaches_no_diffusion(cases):
    failed(check(cases, "gate", "gate_poly"), "gate_poly.hardening.tcl:1: node G has no source or drain diffusion")


def test_types_pick_their_regions(cases):
    status, out, _ = check(cases, "typed", "typed")
    assert status == 1
    assert out.splitlines() == [
        "X Z p p distance 2.500 um limit 2.0 um ok",
        "X Z n p distance 2.915 um limit 2.0 um ok",
        "X Z p n distance 0.860 um limit 2.0 um FAIL",
        "Z X n p distance 0.860 um limit 2.0 um FAIL",
        "X Z any any distance 0.583 um limit 0.5 um ok",
        "2 of 5 rows fail",
    ]


def test_label_on_met1_reaches_diffusion(cases):
    status, out, _ = check(cases, "metal", "metal")
    assert status == 0
    assert out.splitlines()[0] == "M N any any distance 2.000 um limit 2.0 um ok"


@pytest.mark.parametrize("layout, table, cause", [
    ("distance", "missing_label", "missing_label.hardening.tcl:1: label NOWHERE is not in the layout"),
    ("distance", "empty", "empty.hardening.tcl: the hardening table has no rows"),
    ("distance", "comments", "comments.hardening.tcl: the hardening table has no rows"),
    ("distance", "nothing", "nothing.hardening.tcl: cannot read the hardening table"),
    ("empty", "distance_pass", "empty.gds: the layout file is empty"),
    ("nothing", "distance_pass", "nothing.gds: cannot read the layout"),
    ("two_tops", "distance_pass", "two_tops.gds: expected one top cell, found"),
    ("typed", "typed_none", "typed_none.hardening.tcl:1: node P has no source or drain diffusion of type n"),
    ("typed", "typed_no_implant", "node U: diffusion (0,6;0.5,6.5) um lies under neither psdm nor nsdm"),
    ("typed", "typed_both_implants", "node V: diffusion (3,3;3.5,3.5) um lies under both psdm and nsdm"),
    ("metal", "metal_no_mcon", "metal_no_mcon.hardening.tcl:1: node Q has no source or drain diffusion"),
    ("metal", "same_net", "same_net.hardening.tcl:1: nodes M and M_LI are on the same net"),
])
def test_failure_names_its_cause(cases, layout, table, cause):
    failed(check(cases, layout, table), cause)


def test_missing_cell(cases):
    failed(check(cases, "distance", "distance_pass", "--cell", "nowhere"), "distance.gds: the layout has no cell nowhere")


def test_garbled_rows(cases):
    result = check(cases, "distance", "garbled")
    failed(result,
           "garbled.hardening.tcl:2: garbled row: 3 words",
           "garbled.hardening.tcl:3: garbled row: separation 'two' is not a positive number",
           "garbled.hardening.tcl:4: garbled row: separation '0' is not a positive number",
           "garbled.hardening.tcl:5: garbled row: separation '-2.0' is not a positive number",
           "garbled.hardening.tcl:6: garbled row: diffusion types must be p or n, not 'p x'",
           "garbled.hardening.tcl:7: garbled row: one diffusion type given",
           "garbled.hardening.tcl:8: garbled row: expected 'pair', found 'pairs'",
           "garbled.hardening.tcl:9: garbled row: 9 words")
    assert "garbled.hardening.tcl:1:" not in result[2]
