"""Start-up fault against the own cell test"""

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "startup_opened.patch"


def source_copy(target):
    """Copies the tracked and the new, unignored files of the project."""
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split("\0")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)


def schematic_copy(patch, template, folder):
    """A copy of the project in folder/project with one template's hunk of the patch planted and its schematics
    netlisted, for the checks that read only the schematic."""
    copy = folder / "project"
    copy.mkdir(parents=True, exist_ok=True)
    source_copy(copy)

    # Plant the template hunk alone
    text = Path(patch).read_text()
    start = text.index(f"--- a/design/templates/{template}.sch.j2")
    end = text.find("\n--- a/", start + 1)
    hunk = folder / "template.patch"
    hunk.write_text(text[start:] if end < 0 else text[start:end + 1])
    print(f"planting the {template} hunk of {Path(patch).name} in a copy")
    patched = subprocess.run(["patch", "-p1", "-i", str(hunk)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # Netlist with the project's environment
    venv = Path(sys.executable).parent.parent
    print("netlisting the patched schematics")
    built = subprocess.run(["make", f"VENV={venv}", "-o", f"{venv}/done", "schematic"], cwd=copy,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr[-3000:]
    return copy


def test_opened_injector_fails_the_cell_test(tmp_path):
    copy = tmp_path / "project"
    source_copy(copy)

    # Plant the fault
    print("planting tests/faults/startup_opened.patch in a copy")
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    # Rebuild the cell in the copy with the project's environment
    venv = Path(sys.executable).parent.parent
    print("building the patched schematic, layout and extraction")
    built = subprocess.run(["make", f"VENV={venv}", "-o", f"{venv}/done", "schematic", "layout", "extract"],
                           cwd=copy, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr[-3000:]

    # Run the cell test, which must fail on the escape figure
    print("running the cell test on the patched extraction")
    tested = subprocess.run([sys.executable, "-m", "abiwake.celltest", "beta_bias", "build/extracted/beta_bias.spice"],
                            cwd=copy, capture_output=True, text=True)
    print(tested.stdout)
    assert tested.returncode == 1, tested.stdout + tested.stderr
    for corner in ("tt", "ss_cold_2v5", "ff_hot_5v0"):
        assert f"celltest FAIL {corner}: the start-up branch drives" in tested.stdout
