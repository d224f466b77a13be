# ============================================================================
# test_buffer_wells.py   Drawn p-wells against the buffer's wells cell
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest
from layout_cases import patched_layout

ROOT   = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "layout"
WELLS  = ROOT / "ip" / "buffer_wells.spice"

DIODES  = {"dwp": "OUTP", "dwn": "OUTN"}
PRINTED = re.compile(r"^p-well (OUTP|OUTN): area (\S+) um2, perimeter (\S+) um$")

sys.path.insert(0, str(LAYOUT))
import output_buffer  # noqa: E402


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def junctions(path):
    """Area (um2) and pj (um) of each p-well diode of buffer_wells, by output."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no wells cell at {path}")
    found, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "buffer_wells"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in DIODES:
            net = DIODES[keyword]
            if words[1:3] != [net, "VDD"]:
                raise ValueError(f"{keyword} is not from {net} to VDD: {line.strip()}")
            values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                found[net] = (float(values["area"]), float(values["pj"]))
            except (KeyError, ValueError):
                raise ValueError(f"{keyword} has no numeric area and pj: {line.strip()}") from None
    missing = sorted(set(DIODES.values()) - set(found))
    if missing:
        raise ValueError(f"{path.name} has no junction for {', '.join(missing)}")
    return found


def printed(text):
    """p-well figures from the layout script's output, by output."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    if set(found) != set(DIODES.values()):
        raise ValueError("the layout script printed no figures for both p-wells")
    return found


def differences(drawn, cell):
    return [f"{net}: drawn {drawn[net][0]:.4f} um2, {drawn[net][1]:.4f} um; "
            f"wells cell {cell[net][0]:.4f} um2, {cell[net][1]:.4f} um"
            for net in sorted(drawn)
            if drawn[net] != pytest.approx(cell[net], rel=1e-6)]


def build(folder, out):
    result = subprocess.run([sys.executable, str(folder / "output_buffer.py"), "--out", str(out)],
                            capture_output=True, text=True, check=True)
    return printed(result.stdout)


# ----------------------------------------------------------------------------
# Present layout and cell
# ----------------------------------------------------------------------------

def test_drawn_pwells_are_the_wells_cell():
    assert differences(output_buffer.drawn_pwells(), junctions(WELLS)) == []


def test_printed_figures_are_the_drawn_ones(tmp_path):
    assert build(LAYOUT, tmp_path / "output_buffer.gds") == output_buffer.drawn_pwells()


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("dwp   OUTP  VDD   pw2dn area=88.1484 pj=37.6", "", "no junction for OUTP"),
    ("area=88.1484 pj=37.6\ndwn", "area=88,1484 pj=37.6\ndwn", "no numeric area"),
    ("dwn   OUTN  VDD   pw2dn area=88.1484 pj=37.6", "dwn   OUTN  VDD   pw2dn area=88.1484", "no numeric area"),
    ("dwn   OUTN  VDD", "dwn   VDD  OUTN", "not from OUTN to VDD"),
    (".subckt buffer_wells", ".subckt buffer_well", "no junction"),
])
def test_garbled_wells_cell_fails(tmp_path, old, new, message):
    text = WELLS.read_text()
    assert old in text
    path = tmp_path / "buffer_wells.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        junctions(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="no wells cell"):
        junctions(tmp_path / "buffer_wells.spice")
    with pytest.raises(ValueError, match="no figures"):
        printed("build/gds/output_buffer.gds: 36.20 um x 28.67 um\np-well OUTP: area 88.1484 um2\n")


# ----------------------------------------------------------------------------
# Planted case
# ----------------------------------------------------------------------------

def test_grown_pwell_is_caught(tmp_path):
    folder = patched_layout(tmp_path, "output_buffer.py", "buffer_pwell_grown.patch")
    drawn = build(folder, tmp_path / "grown.gds")
    found = differences(drawn, junctions(WELLS))
    assert len(found) == 1 and found[0].startswith("OUTN:")
    assert drawn["OUTN"][0] == pytest.approx(drawn["OUTP"][0] + 0.5 * output_buffer.HOLE_H / 1000)
