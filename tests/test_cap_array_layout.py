# ============================================================================
# test_cap_array_layout.py   Common centroid of the drawn MIM array
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import gdstk
import layout_cases
import pytest
from layout_cases import LayoutError, overlap, patched_layout

from geode import netlist

ROOT  = Path(__file__).resolve().parents[1]
GDS   = ROOT / "build" / "gds" / "cap_array.gds"

LIMIT_UM = 0.1

# ----------------------------------------------------------------------------
# Layers and connections
# ----------------------------------------------------------------------------
# A via3 inside a capm joins met4 to that top plate, any other via3 joins
# met4 to met3.  A capm's bottom plate is the met3 under it.

LAYERS = {"met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44)}
LABELS = {(70, 5): "met3", (71, 5): "met4"}


def read_boxes(path):
    return layout_cases.read_boxes(path, LAYERS, LABELS)


def touches(first, second):
    width, height = overlap(first, second)
    return width >= 0 and height >= 0 and width + height > 0


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def trace(boxes):
    """Union-find over met3, met4 and the capm top plates."""
    nodes = [(layer, box) for layer in ("met3", "met4", "capm") for box in boxes[layer]]
    parent = list(range(len(nodes)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    def join(first, second):
        parent[find(first)] = find(second)

    # same-layer contact; capm plates never merge, even where they abut
    for k, (layer, box) in enumerate(nodes):
        for other in range(k):
            if layer != "capm" and nodes[other][0] == layer and touches(box, nodes[other][1]):
                join(k, other)

    for cut in boxes["via3"]:
        plates = [k for k, (layer, box) in enumerate(nodes) if layer == "capm" and inside(cut, box)]
        below = plates or [k for k, (layer, box) in enumerate(nodes) if layer == "met3" and inside(cut, box)]
        above = [k for k, (layer, box) in enumerate(nodes) if layer == "met4" and inside(cut, box)]
        if len(below) != 1 or not above:
            raise LayoutError(f"via3 at {cut[0] / 1000}, {cut[1] / 1000} um joins nothing on one side")
        for k in above:
            join(k, below[0])

    def at(layer, x, y):
        for k, (name, (x0, y0, x1, y1)) in enumerate(nodes):
            if name == layer and x0 <= x <= x1 and y0 <= y <= y1:
                return find(k)
        return None

    plates = []
    for k, (layer, box) in enumerate(nodes):
        if layer != "capm":
            continue
        bottoms = {find(other) for other, (name, under) in enumerate(nodes) if name == "met3" and inside(box, under)}
        plates.append({"box": box, "top": find(k), "bottom": bottoms.pop() if len(bottoms) == 1 else None,
                       "met4": sum(max(0, overlap(box, shape)[0]) * max(0, overlap(box, shape)[1])
                                   for shape in boxes["met4"])})
    return plates, at


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------

def centroid(units):
    return (sum((unit["box"][0] + unit["box"][2]) / 2 for unit in units) / len(units),
            sum((unit["box"][1] + unit["box"][3]) / 2 for unit in units) / len(units))


def offset_um(first, second):
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    return math.hypot(x1 - x0, y1 - y0) / 1000


def measure(path):
    """Units of each net, their centroid offset, and the dummies, from the wiring."""
    boxes, labels = read_boxes(path)
    plates, at = trace(boxes)
    ports = {}
    for layer, text, x, y in labels:
        ports[text] = at(layer, x, y)
        if ports[text] is None:
            raise LayoutError(f"label {text} lies on no {layer}")
    missing = [port for port in ("C1", "C2", "VSS") if port not in ports]
    if missing:
        raise LayoutError(f"no {', '.join(missing)} label in {path}")
    net_of = {ports[name]: name for name in ("C1", "C2", "VSS")}

    problems = []
    units, dummies = {"C1": [], "C2": []}, []
    for plate in plates:
        top, bottom = net_of.get(plate["top"]), net_of.get(plate["bottom"])
        where = "capm at {:.2f}, {:.2f} um".format(plate["box"][0] / 1000, plate["box"][1] / 1000)
        if bottom != "VSS":
            problems.append(f"{where}: bottom plate on {bottom or 'no port'}")
        if top in units:
            units[top].append(plate)
        elif top == "VSS":
            dummies.append(plate)
        else:
            problems.append(f"{where}: top plate on no port")

    sizes = {net: sorted({(u["box"][2] - u["box"][0], u["box"][3] - u["box"][1]) for u in group})
             for net, group in units.items()}
    met4 = sorted({unit["met4"] for group in units.values() for unit in group})
    offset = offset_um(units["C1"], units["C2"]) if units["C1"] and units["C2"] else None
    if offset is None or offset > LIMIT_UM:
        problems.append(f"centroids of C1 and C2 {offset} um apart")
    if len(met4) > 1:
        problems.append(f"met4 over the units differs: {met4[0]} nm2 to {met4[-1]} nm2")
    return {"counts": {net: len(group) for net, group in units.items()}, "sizes": sizes, "offset": offset,
            "met4": met4, "dummies": [(d["box"][2] - d["box"][0], d["box"][3] - d["box"][1]) for d in dummies],
            "bounds": [u["box"] for group in units.values() for u in group], "ring": [d["box"] for d in dummies],
            "problems": problems}


# ----------------------------------------------------------------------------
# Drawn array
# ----------------------------------------------------------------------------

def schematic_unit():
    cells = netlist.filter_cells()["cap_array"]
    groups = {stem: cells[stem] for stem in ("xc1u", "xc2u")}
    for group in groups.values():
        assert group.kind == "cap_mim_m3_1"
    return {net: (groups[stem].count, round(groups[stem].w_um / groups[stem].count * 1000),
                  round(groups[stem].l_um * 1000)) for net, stem in (("C1", "xc1u"), ("C2", "xc2u"))}


def patched_array(tmp_path, patch):
    folder = patched_layout(tmp_path, "cap_array.py", patch)
    subprocess.run([sys.executable, str(folder / "cap_array.py"), "--out", str(tmp_path / "array.gds")],
                   check=True, capture_output=True, text=True)
    return tmp_path / "array.gds"


def test_built_array_shares_one_centroid():
    report = measure(GDS)
    assert report["problems"] == []
    assert report["offset"] < 0.001


def test_units_are_the_schematic_instances():
    report = measure(GDS)
    for net, (count, width, length) in schematic_unit().items():
        assert report["counts"][net] == count
        assert report["sizes"][net] == [(width, length)]
    assert report["counts"] == {"C1": 16, "C2": 8}


def test_every_unit_carries_the_same_met4():
    assert len(measure(GDS)["met4"]) == 1


def test_ring_strips_are_on_vss():
    """Four narrow strips on VSS, both plates, frame every unit."""
    report = measure(GDS)
    assert len(report["dummies"]) == 4
    assert all(min(size) < 10000 for size in report["dummies"])
    units = report["bounds"]
    frame = (min(box[0] for box in report["ring"]), min(box[1] for box in report["ring"]),
             max(box[2] for box in report["ring"]), max(box[3] for box in report["ring"]))
    assert all(inside(box, frame) for box in units)
    for side in range(4):
        edge = [box for box in report["ring"] if box[side] == frame[side]]
        assert edge, f"no strip on side {side}"


def test_swapped_unit_is_reported(tmp_path):
    report = measure(patched_array(tmp_path, "cap_array_swap.patch"))
    # one C1 unit moved a pitch right and one C2 unit a pitch left: 3/16 of 49.28 um
    assert report["counts"] == {"C1": 16, "C2": 8}
    assert report["offset"] == pytest.approx(49.28 * 3 / 16, abs=1e-6)
    assert report["problems"] == [f"centroids of C1 and C2 {report['offset']} um apart"]


# ----------------------------------------------------------------------------
# Known answers and broken files
# ----------------------------------------------------------------------------

def units_at(cells, pitch=49280):
    return [{"box": (x * pitch, y * pitch, x * pitch + 47280, y * pitch + 47280)} for x, y in cells]


@pytest.mark.parametrize("first, second, expected", [
    ([(0, 0), (2, 0), (3, 0), (5, 0)], [(1, 0), (4, 0)], 0.0),                  # ABAABA
    ([(1, 0), (2, 0), (3, 0), (5, 0)], [(0, 0), (4, 0)], 49.28 * 3 / 4),        # BAAABA
    ([(0, 0), (1, 0)], [(0, 1), (1, 1)], 49.28),                                # A below B
])
def test_centroid_offset(first, second, expected):
    assert offset_um(units_at(first), units_at(second)) == pytest.approx(expected, abs=1e-9)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError):
        measure(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(GDS.read_bytes()[:2000])
    with pytest.raises(LayoutError):
        measure(path)


def test_gds_without_labels_fails(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("cap_array")
    cell.add(gdstk.rectangle((0, 0), (50, 50), layer=70, datatype=20))
    cell.add(gdstk.Label("VSS", (1, 1), layer=70, texttype=5))
    library.write_gds(tmp_path / "bare.gds")
    with pytest.raises(LayoutError, match="no C1, C2 label"):
        measure(tmp_path / "bare.gds")
