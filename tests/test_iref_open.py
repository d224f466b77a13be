# ============================================================================
# test_iref_open.py   A run with the reference left open is voided
# ============================================================================

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "iref_open.patch"


def test_open_reference_voids_the_ac_run(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=copy, check=True,
                   capture_output=True, text=True)
    assert "reference left open" in (copy / "benches" / "filter_fixture.spice").read_text()

    # the filter simulates the extracted core, so the copy needs its own GDS
    subprocess.run(["make", "--no-print-directory", "layout"], cwd=copy, check=True,
                   capture_output=True, text=True)

    result = subprocess.run(["signoff", "sim", "signoff/geode_lowpass.toml", "ac", "--corner", "tt_27c_1v80"],
                            cwd=copy, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "ngspice: Error:" in output
    assert "row cutoff, not measured" in output
    assert "cutoff_hz=" not in output

    log = (copy / "build/signoff/geode_lowpass.sim.ac/spec/ac/tt_27c_1v80/run.log").read_text()
    assert "Error: IREF pin at" in log
    assert "Error: VDD - PCAS is" in log
