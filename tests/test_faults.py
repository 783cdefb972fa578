"""Fault patches and the configuration's fault entries"""

import subprocess
import sys
import tomllib

import pytest

from abiwake import celltest
from test_fault_startup import ROOT, source_copy

FAULTS = ROOT / "tests" / "faults"


def entries():
    return tomllib.loads((ROOT / "signoff" / "relax_osc.toml").read_text())["fault"]


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_each_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug:")


def test_each_entry_names_a_patch_and_a_row_of_its_own():
    found = entries()
    assert [entry["name"] for entry in found] == ["startup_opened", "startup_opened_edge", "timing_cap_shorted",
                                                  "timing_cap_shorted_edge", "comparator_eighth_supply",
                                                  "comparator_eighth_freq"]
    for entry in found:
        assert (ROOT / entry["patch"]).is_file(), entry["patch"]
        assert entry["fails"].startswith("spec:") and entry["fails"].endswith("/schematic")
    assert len({(entry["patch"], entry["fails"]) for entry in found}) == len(found)


def test_shorted_capacitor_ties_ramp_to_vss(tmp_path):
    copy = tmp_path / "project"
    source_copy(copy)
    print("planting tests/faults/timing_cap_shorted.patch in a copy and netlisting timing_ramp")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "timing_cap_shorted.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    built = subprocess.run([sys.executable, "-m", "abiwake.schematic", "--output-dir", "build/schematic", "--netlist",
                            "timing_ramp"], cwd=copy, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr

    # One poly strip joins ramp and VSS across the timing capacitor, which is still there
    _, found = celltest.instances((copy / "build" / "schematic" / "timing_ramp.spice").read_text(), "timing_ramp")
    ties = [nodes for name, nodes, model in found if name.startswith("XRSHORT")]
    assert ties == [["ramp", "VSS", "VSS"]]
    assert any(model == "sky130_fd_pr__cap_mim_m3_1" and nodes == ["ramp", "VSS"] for _, nodes, model in found)
