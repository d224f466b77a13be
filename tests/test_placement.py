# ============================================================================
# test_placement.py   Matching of the drawn core, measured on its GDS
# ============================================================================

import math
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import gdstk
import layout_cases
import pytest
from layout_cases import LayoutError, overlap, patched_layout

from geode import netlist

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "transconductor.gds"

LIMIT_UM = 0.1
INPUT_L  = 4000         # nm, input and dummy fingers
INPUT_W  = 3000         # nm, narrowest input finger is 3125

# ----------------------------------------------------------------------------
# Layers and connections
# ----------------------------------------------------------------------------
# Nets are traced on the layers below met3 only.  met3 and met4 belong to the
# damping capacitors, whose via3 land on the capm as well as on met3.

LAYERS = layout_cases.DEVICE_LAYERS
LABELS = layout_cases.DEVICE_LABELS


def read_boxes(path):
    return layout_cases.read_boxes(path, LAYERS, LABELS)


# ----------------------------------------------------------------------------
# Devices and nets
# ----------------------------------------------------------------------------

def split_diffusion(boxes):
    """Gates (poly over diffusion) and the source and drain pieces between them."""
    gates, pieces = [], []
    for dx0, dy0, dx1, dy1 in boxes["diff"]:
        crossing = []
        for poly, (px0, py0, px1, py1) in enumerate(boxes["poly"]):
            width, height = overlap((dx0, dy0, dx1, dy1), (px0, py0, px1, py1))
            if width <= 0 or height <= 0:
                continue
            if py0 > dy0 or py1 < dy1 or px0 <= dx0 or px1 >= dx1:
                raise LayoutError(f"poly at {px0 / 1000}, {py0 / 1000} um does not cross its diffusion")
            crossing.append((px0, px1, poly))
        crossing.sort()
        edges = [dx0] + [x for px0, px1, _ in crossing for x in (px0, px1)] + [dx1]
        first = len(pieces)
        pieces += [(left, dy0, right, dy1) for left, right in zip(edges[0::2], edges[1::2])]
        for k, (px0, px1, poly) in enumerate(crossing):
            gates.append({"box": (px0, dy0, px1, dy1), "poly": poly, "pieces": (first + k, first + k + 1)})
    return gates, pieces


# ----------------------------------------------------------------------------
# Matching
# ----------------------------------------------------------------------------

def centroid(fingers):
    area = sum(finger["area"] for finger in fingers)
    return (sum(finger["x"] * finger["area"] for finger in fingers) / area,
            sum(finger["y"] * finger["area"] for finger in fingers) / area)


def offset_um(first, second):
    """Distance between the centroids of two devices' fingers, in um."""
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    return math.hypot(x1 - x0, y1 - y0) / 1000


def group_pairs(fingers):
    """Input pairs by their common source: {source: {(gate, drain): fingers}}.

    A common source is a source or drain net that fingers of two gate nets
    reach, which holds for no drain in this core.
    """
    reached = defaultdict(list)
    for finger in fingers:
        for net in set(finger["sd"]):
            reached[net].append(finger)
    pairs = {}
    for source, group in reached.items():
        if len({finger["gate"] for finger in group}) < 2:
            continue
        devices = defaultdict(list)
        for finger in group:
            drain = [net for net in finger["sd"] if net != source] or [source]
            devices[finger["gate"], drain[0]].append(finger)
        pairs[source] = dict(devices)
    return pairs


def name_pairs(pairs, inputs):
    """Positions a, b, c, d of both attenuators and the main pair, from the wiring.

    In a unit pair the device on INN is diode-connected (its gate is the
    pair's output), and the other device's gate is the pair's input.
    """
    units, names, problems = {}, {}, []
    for source, devices in pairs.items():
        diodes = [key for key in devices if key[0] == key[1]]
        if len(devices) == 2 and len(diodes) == 1:
            (other,) = [key for key in devices if key != diodes[0]]
            units[source] = (other[0], diodes[0][0])

    def pick(gate, out, excluded):
        return [source for source, (unit_gate, unit_out) in units.items()
                if unit_gate == gate and (unit_out == out if out is not None else unit_out not in excluded)]

    for stage in (1, 2):
        in_p, in_n = inputs
        ends = pick(in_p, None, inputs), pick(in_n, None, inputs)
        if any(len(found) != 1 for found in ends):
            problems.append(f"attenuator {stage}: {len(ends[0])} and {len(ends[1])} unit pairs on its inputs")
            return names, problems
        out_p, out_n = units[ends[0][0]][1], units[ends[1][0]][1]
        middle = pick(out_n, out_p, ()), pick(out_p, out_n, ())
        if any(len(found) != 1 for found in middle):
            problems.append(f"attenuator {stage}: {len(middle[0])} and {len(middle[1])} feedback unit pairs")
            return names, problems
        for letter, found in zip("abcd", ends + middle):
            names[found[0]] = f"attenuator {stage} {letter}"
        inputs = (out_p, out_n)

    main = [source for source, devices in pairs.items()
            if source not in units and {gate for gate, _ in devices} == set(inputs)]
    if len(main) != 1:
        problems.append(f"{len(main)} main pairs on the second attenuator's outputs")
    else:
        names[main[0]] = "main"
    return names, problems


def measure(path):
    """Centroid offsets, attenuator orders and dummies of the drawn core."""
    boxes, labels = read_boxes(path)
    gates, pieces = split_diffusion(boxes)
    nets = layout_cases.Nets(boxes, pieces)
    ports = {}
    for layer, text, x, y in labels:
        ports[text] = nets.at(layer, x, y)
        if ports[text] is None:
            raise LayoutError(f"label {text} lies on no {layer}")
    for port in ("INP", "INN", "VSS"):
        if port not in ports:
            raise LayoutError(f"no {port} label in {path}")

    fingers = []
    for gate in gates:
        x0, y0, x1, y1 = gate["box"]
        if x1 - x0 == INPUT_L and y1 - y0 >= INPUT_W:
            fingers.append({"x": (x0 + x1) / 2, "y": (y0 + y1) / 2, "area": (x1 - x0) * (y1 - y0), "w": y1 - y0,
                            "gate": nets.poly(gate["poly"]), "sd": tuple(nets.piece(k) for k in gate["pieces"])})

    # sources on VSS are left out, so that the dummies never form a pair
    vss = ports["VSS"]
    problems = []
    pairs = group_pairs([finger for finger in fingers if vss not in finger["sd"]])
    names, found = name_pairs(pairs, (ports["INP"], ports["INN"]))
    problems += found
    offsets, widths = {}, {}
    for source, devices in pairs.items():
        name = names.get(source, "pair at {:.2f}, {:.2f} um".format(*(v / 1000 for v in centroid(
            [finger for group in devices.values() for finger in group]))))
        if len(devices) != 2 or {len(group) for group in devices.values()} != {4}:
            problems.append(f"{name}: {len(devices)} devices of {sorted(len(g) for g in devices.values())} fingers")
            continue
        offsets[name] = offset_um(*devices.values())
        widths[name] = sorted(sorted(finger["w"] / 1000 for finger in group) for group in devices.values())
        if offsets[name] > LIMIT_UM:
            problems.append(f"{name}: centroids {offsets[name]:.3f} um apart")

    orders = {}
    for stage in (1, 2):
        row = sorted((centroid([f for group in pairs[source].values() for f in group]), names[source][-1])
                     for source in names if names[source].startswith(f"attenuator {stage}"))
        orders[stage] = ", ".join(letter for _, letter in row)
        if orders[stage] != "a, c, d, b":
            problems.append(f"attenuator {stage}: order {orders[stage]}")
        if row and max(y for (_, y), _ in row) - min(y for (_, y), _ in row) > LIMIT_UM * 1000:
            problems.append(f"attenuator {stage}: unit pairs not in one row")

    dummies = [finger for finger in fingers if finger["gate"] == vss and set(finger["sd"]) == {vss}]
    paired = {id(finger) for devices in pairs.values() for group in devices.values() for finger in group}
    for finger in fingers:
        if id(finger) not in paired and finger not in dummies:
            problems.append(f"finger at {finger['x'] / 1000:.2f}, {finger['y'] / 1000:.2f} um "
                            "is in no pair and not a dummy on VSS")
    main = [source for source, name in names.items() if name == "main"]
    ends = 0
    if main:
        main_fingers = [finger for group in pairs[main[0]].values() for finger in group]
        for y in sorted({finger["y"] for finger in main_fingers}):
            row = [finger["x"] for finger in main_fingers if finger["y"] == y]
            beside = [finger["x"] for finger in dummies if finger["y"] == y]
            ends += any(x < min(row) for x in beside) + any(x > max(row) for x in beside)
    if len(dummies) != 4 or ends != 4:
        problems.append(f"main pair: {len(dummies)} dummies on VSS, {ends} of 4 row ends covered")
    return {"offsets": offsets, "widths": widths, "orders": orders, "dummies": len(dummies), "problems": problems}


# ----------------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------------

PAIRS = {f"attenuator {stage} {letter}" for stage in (1, 2) for letter in "abcd"} | {"main"}


def patched_core(tmp_path, patch):
    """GDS of the layout script with one of the cases' patches applied."""
    folder = patched_layout(tmp_path, "transconductor.py", patch)
    subprocess.run([sys.executable, str(folder / "transconductor.py"), "--out", str(tmp_path / "core.gds")],
                   check=True, capture_output=True, text=True)
    return tmp_path / "core.gds"


def test_built_core_keeps_its_matching():
    report = measure(GDS)
    assert report["problems"] == []
    assert set(report["offsets"]) == PAIRS
    assert max(report["offsets"].values()) < 0.001
    assert report["orders"] == {1: "a, c, d, b", 2: "a, c, d, b"}
    assert report["dummies"] == 4


def test_drawn_fingers_are_the_schematic_instances():
    """Each input device is drawn as the fingers that its schematic lists,
    so that the schematic, LVS and the extraction simulate the same widths."""
    widths = measure(GDS)["widths"]
    cells = netlist.filter_cells()
    cell_of = {1: "unit_pair_50", 2: "unit_pair_200"}
    for name in PAIRS:
        cell = "main_ota" if name == "main" else cell_of[int(name.split()[1])]
        for stem in ("xin_p", "xin_n"):
            group = cells[cell][stem]
            assert group.l_um == pytest.approx(INPUT_L / 1000)
            assert [group.w_um / group.count] * group.count in widths[name], (name, stem)
    assert widths["attenuator 1 a"] == [[3.125] * 4] * 2
    assert widths["main"] == [[12.5] * 4] * 2


def test_broken_attenuator_order_is_reported(tmp_path):
    report = measure(patched_core(tmp_path, "placement_order.patch"))
    assert report["orders"] == {1: "a, b, c, d", 2: "a, b, c, d"}
    assert report["problems"] == ["attenuator 1: order a, b, c, d", "attenuator 2: order a, b, c, d"]


def test_broken_quad_is_reported(tmp_path):
    report = measure(patched_core(tmp_path, "placement_quad.patch"))
    # AABB in both rows puts the devices two finger pitches (2 x 4.36 um) apart
    for stage in (1, 2):
        for letter in "abcd":
            assert report["offsets"][f"attenuator {stage} {letter}"] == pytest.approx(8.72, abs=1e-6)
    assert report["offsets"]["main"] < 0.001
    assert len(report["problems"]) == 8
    assert "attenuator 1 c: centroids 8.720 um apart" in report["problems"]
    assert report["orders"] == {1: "a, c, d, b", 2: "a, c, d, b"}


def test_floating_dummies_are_reported(tmp_path):
    report = measure(patched_core(tmp_path, "placement_dummy.patch"))
    assert report["dummies"] == 0
    assert "main pair: 0 dummies on VSS, 0 of 4 row ends covered" in report["problems"]
    assert sum("is in no pair and not a dummy on VSS" in line for line in report["problems"]) == 4


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def fingers_at(cells, pitch=4360, row=13600, width=12500):
    return [{"x": column * pitch, "y": line * row, "area": width * INPUT_L} for column, line in cells]


@pytest.mark.parametrize("first, second, expected", [
    ([(0, 0), (3, 0), (1, 1), (2, 1)], [(1, 0), (2, 0), (0, 1), (3, 1)], 0.0),     # ABBA over BAAB
    ([(0, 0), (1, 0), (0, 1), (1, 1)], [(2, 0), (3, 0), (2, 1), (3, 1)], 8.72),    # AABB over AABB
    ([(2, 0), (3, 0), (2, 1), (3, 1)], [(0, 0), (1, 0), (0, 1), (1, 1)], 8.72),    # BBAA over BBAA
    ([(0, 0), (1, 0), (2, 0), (3, 0)], [(0, 1), (1, 1), (2, 1), (3, 1)], 13.6),    # A below B
    ([(1, 0), (3, 0), (1, 1), (2, 1)], [(0, 0), (2, 0), (0, 1), (3, 1)], 2.18),    # BABA over BAAB
])
def test_centroid_offset(first, second, expected):
    assert offset_um(fingers_at(first), fingers_at(second)) == pytest.approx(expected, abs=1e-9)


def test_centroid_weighs_finger_area():
    wide = fingers_at([(0, 0)], width=3000) + fingers_at([(1, 0)], width=9000)
    assert centroid(wide)[0] == pytest.approx(0.75 * 4360)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError):
        measure(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(GDS.read_bytes()[:2000])
    with pytest.raises(LayoutError):
        measure(path)


def test_gds_without_the_core_fails(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("transconductor")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=68, datatype=20))
    for text in ("INP", "INN", "VSS"):
        cell.add(gdstk.Label(text, (5, 5), layer=68, texttype=5))
    library.write_gds(tmp_path / "empty.gds")
    report = measure(tmp_path / "empty.gds")
    assert report["offsets"] == {}
    assert report["problems"][0] == "attenuator 1: 0 and 0 unit pairs on its inputs"
    assert "main pair: 0 dummies on VSS, 0 of 4 row ends covered" in report["problems"]
