# ============================================================================
# test_bias_tree_layout.py   Common centroid of the drawn bias tree's legs
# ============================================================================

import math
import subprocess
import sys
from collections import Counter, defaultdict
from pathlib import Path

import gdstk
import layout_cases
import pytest
from layout_cases import LayoutError, overlap, patched_layout

ROOT      = Path(__file__).resolve().parents[1]
GDS       = ROOT / "build" / "gds" / "bias_tree.gds"
SCHEMATIC = ROOT / "ip" / "bias_tree.spice"

LIMIT_UM = 0.1
UNIT     = (20000, 2000)        # nm, L and W of a matched unit
OUTPUTS  = ("IB1", "IB2", "IB3", "IB4", "IBUF")

# groups that must share the array's centroid, with AR and RH together as
# the reference at BW = 10
GROUPS = {"IB1": ["IB1"], "IB2": ["IB2"], "IB3": ["IB3"], "IB4": ["IB4"], "IBUF": ["IBUF"],
          "NF": ["NF"], "AR+RH": ["AR", "RH"], "RQ": ["RQ"], "RB": ["RB"]}

# ----------------------------------------------------------------------------
# Layers and connections
# ----------------------------------------------------------------------------

LAYERS = layout_cases.DEVICE_LAYERS
LABELS = layout_cases.DEVICE_LABELS


def split_diffusion(boxes):
    """Gates where poly crosses a diffusion, vertical or horizontal, and the pieces beside them."""
    gates, pieces = [], []
    for diff in boxes["diff"]:
        crossing = sorted(poly for poly in boxes["poly"] if min(overlap(diff, poly)) > 0)
        if all(poly[1] <= diff[1] and poly[3] >= diff[3] for poly in crossing):
            axis = 0
        elif all(poly[0] <= diff[0] and poly[2] >= diff[2] for poly in crossing):
            axis = 1
        else:
            raise LayoutError(f"poly does not cross the diffusion at {diff[0] / 1000}, {diff[1] / 1000} um")
        crossing.sort(key=lambda poly: poly[axis])
        edges = [diff[axis]] + [edge for poly in crossing for edge in (poly[axis], poly[axis + 2])] + [diff[axis + 2]]
        first = len(pieces)
        for low, high in zip(edges[0::2], edges[1::2]):
            piece = list(diff)
            piece[axis], piece[axis + 2] = low, high
            pieces.append(tuple(piece))
        for k, poly in enumerate(crossing):
            box = list(diff)
            box[axis], box[axis + 2] = poly[axis], poly[axis + 2]
            length = poly[axis + 2] - poly[axis]
            width = diff[3 - axis] - diff[1 - axis]
            gates.append({"box": tuple(box), "size": (length, width), "poly": poly,
                          "pieces": (first + k, first + k + 1)})
    return gates, pieces


# ----------------------------------------------------------------------------
# Legs
# ----------------------------------------------------------------------------
# A unit's leg is named by what its drain reaches through one more device:
# an output through a PCAS cascode, the gate line (AR), AR through a BW0
# switch (RH) or a BW1 switch (RQ), the node between a BW1 and a BW0 switch
# (RB), or a gate (NF).  The same rule names the schematic's legs.

def name_legs(drains, devices, gate_line, ports):
    """{drain net: leg}.  devices are (gate, end, end), and ports maps a net to its port name."""
    ar = next((net for net in drains for gate, *ends in devices
               if ports.get(gate) == "PCAS" and net in ends and gate_line in ends), None)

    def through(gate_port, net, other):
        return any(ports.get(gate) == gate_port and set(ends) == {net, other} for gate, *ends in devices)

    legs = {}
    for net in drains:
        found = set()
        for gate, *ends in devices:
            if net not in ends or ends[0] == ends[1]:
                continue
            other = ends[1] if ends[0] == net else ends[0]
            if ports.get(gate) == "PCAS" and ports.get(other) in OUTPUTS:
                found.add(ports[other])
            elif ports.get(gate) == "PCAS" and other == gate_line:
                found.add("AR")
            elif other == ar and through("BW0", net, ar):
                found.add("RH")
            elif other == ar and through("BW1", net, ar):
                found.add("RQ")
            elif through("BW1", net, other) and through("BW0", other, ar):
                found.add("RB")
        if any(gate == net for gate, *_ in devices):
            found.add("NF")
        if len(found) != 1:
            raise LayoutError(f"the drain net {net} of a unit reaches {sorted(found) or 'no known leg'}")
        legs[net] = found.pop()
    repeated = sorted(leg for leg, count in Counter(legs.values()).items() if count > 1)
    if repeated:
        raise LayoutError(f"more than one drain net reaches {', '.join(repeated)}")
    return legs


def centroid(boxes):
    return (sum((box[0] + box[2]) / 2 for box in boxes) / len(boxes),
            sum((box[1] + box[3]) / 2 for box in boxes) / len(boxes))


def offset_um(first, second):
    (x0, y0), (x1, y1) = centroid(first), centroid(second)
    return math.hypot(x1 - x0, y1 - y0) / 1000


def measure(path):
    """Units of each leg, each group's centroid offset from the array's, and the dummies."""
    boxes, labels = layout_cases.read_boxes(path, LAYERS, LABELS)
    gates, pieces = split_diffusion(boxes)
    nets = layout_cases.Nets(boxes, pieces)
    ports = {}
    for layer, text, x, y in labels:
        net = nets.at(layer, x, y)
        if net is None:
            raise LayoutError(f"label {text} lies on no {layer}")
        ports[net] = text
    missing = sorted({"VDD", "PCAS", "BW0", "BW1", *OUTPUTS} - set(ports.values()))
    if missing:
        raise LayoutError(f"no {', '.join(missing)} label in {path}")
    vdd = next(net for net, text in ports.items() if text == "VDD")

    devices, units, dummies = [], [], []
    for gate in gates:
        ends = tuple(nets.piece(index) for index in gate["pieces"])
        gate_net = nets.poly_box(gate["poly"])
        if gate["size"] == UNIT and gate_net == vdd and ends == (vdd, vdd):
            dummies.append(gate["box"])
        elif gate["size"] == UNIT:
            units.append((gate["box"], gate_net, ends))
        else:
            devices.append((gate_net, *ends))
    if not units:
        raise LayoutError(f"{path} holds no unit of W = {UNIT[1] / 1000} um and L = {UNIT[0] / 1000} um")

    problems = []
    gate_lines = Counter(gate_net for _, gate_net, _ in units)
    gate_line = gate_lines.most_common(1)[0][0]
    if len(gate_lines) > 1:
        problems.append(f"the units' gates lie on {len(gate_lines)} nets")
    drains = {}
    for box, _, ends in units:
        if vdd not in ends or ends == (vdd, vdd):
            problems.append(f"unit at {box[0] / 1000}, {box[1] / 1000} um has no single source on VDD")
            continue
        drains.setdefault(ends[1] if ends[0] == vdd else ends[0], []).append(box)
    legs = name_legs(drains, devices, gate_line, ports)
    by_leg = {legs[net]: group for net, group in drains.items()}

    everything = [box for group in by_leg.values() for box in group]
    offsets = {}
    for group, members in GROUPS.items():
        chosen = [box for leg in members for box in by_leg.get(leg, [])]
        if not chosen:
            problems.append(f"no units of {group}")
            continue
        offsets[group] = offset_um(chosen, everything)
        if offsets[group] > LIMIT_UM:
            problems.append(f"centroid of {group} {offsets[group]:.3f} um from the array's")

    # every column of strips ends in a dummy at both ends
    columns = defaultdict(list)
    for box in [box for box, _, _ in units] + dummies:
        columns[box[0]].append(box)
    for x, column in sorted(columns.items()):
        column.sort(key=lambda box: box[1])
        if column[0] not in dummies or column[-1] not in dummies:
            problems.append(f"the column at {x / 1000} um does not end in a dummy at both ends")
    return {"counts": {leg: len(group) for leg, group in by_leg.items()}, "offsets": offsets,
            "dummies": len(dummies), "columns": len(columns), "problems": problems}


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def schematic_counts(path=SCHEMATIC):
    """Units of each leg in the schematic, named by the same rule as the layout's."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no schematic at {path}")
    devices, drains, inside, ports = [], Counter(), False, None
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1:2] == ["bias_tree"]
            if inside:
                ports = {name: name for name in words[2:]}
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            drain, gate, source = words[1:4]
            values = {key.upper(): value for key, value in (word.split("=", 1) for word in words[6:] if "=" in word)}
            if (values.get("L"), values.get("W")) == ("20", "2") and gate == "G":
                drains[drain] += 1
            else:
                devices.append((gate, drain, source))
    if ports is None or not drains:
        raise LayoutError(f"{path.name} holds no subcircuit bias_tree with units on G")
    legs = name_legs(drains, devices, "G", ports)
    return {legs[net]: count for net, count in drains.items()}


# ----------------------------------------------------------------------------
# Drawn tree
# ----------------------------------------------------------------------------

def patched_tree(tmp_path, patch):
    folder = patched_layout(tmp_path, "bias_tree.py", patch)
    subprocess.run([sys.executable, str(folder / "bias_tree.py"), "--out", str(tmp_path / "tree.gds")],
                   check=True, capture_output=True, text=True)
    return tmp_path / "tree.gds"


def test_built_tree_shares_one_centroid():
    report = measure(GDS)
    assert report["problems"] == []
    assert max(report["offsets"].values()) < 0.001


def test_units_are_the_schematic_instances():
    counts = measure(GDS)["counts"]
    assert counts == schematic_counts()
    assert counts == {"AR": 4, "RH": 4, "RQ": 12, "RB": 12, "IB1": 8, "IB2": 8, "IB3": 8, "IB4": 8,
                      "IBUF": 8, "NF": 4}


def test_dummies_close_every_column():
    report = measure(GDS)
    assert report["columns"] == 4
    assert report["dummies"] == 8


def test_swapped_units_are_reported(tmp_path):
    report = measure(patched_tree(tmp_path, "tree_swap.patch"))
    # one IB1 unit moved a column left and one IB2 unit a column right: 26.4 um / 8
    assert report["counts"]["IB1"] == report["counts"]["IB2"] == 8
    assert report["offsets"]["IB1"] == pytest.approx(3.3, abs=1e-6)
    assert report["offsets"]["IB2"] == pytest.approx(3.3, abs=1e-6)
    assert report["problems"] == ["centroid of IB1 3.300 um from the array's",
                                  "centroid of IB2 3.300 um from the array's"]


# ----------------------------------------------------------------------------
# Known answers and broken inputs
# ----------------------------------------------------------------------------

def units_at(cells, pitch=(26400, 2900)):
    return [(x * pitch[0], y * pitch[1], x * pitch[0] + 20000, y * pitch[1] + 2000) for x, y in cells]


@pytest.mark.parametrize("first, second, expected", [
    ([(0, 0), (3, 18)], [(1, 5), (2, 13)], 0.0),                        # point symmetric
    ([(0, 0), (1, 0)], [(0, 0), (3, 0)], 26.4),                         # one unit two columns over
    ([(0, 0), (3, 0)], [(0, 0), (1, 0)], 26.4),
    ([(0, 0), (0, 2)], [(0, 0), (0, 1), (0, 2), (0, 3)], 1.45),         # half a pitch in y
])
def test_centroid_offset(first, second, expected):
    assert offset_um(units_at(first), units_at(second)) == pytest.approx(expected, abs=1e-9)


def test_leg_names():
    devices = [("PCAS", "A1", "IB1"), ("PCAS", "AR", "G"), ("BW0", "AR", "RH"), ("BW1", "AR", "RQ"),
               ("BW1", "RB2", "RB"), ("BW0", "AR", "RB2"), ("NF", "NF", "VSS")]
    ports = {name: name for name in ("PCAS", "IB1", "BW0", "BW1", "VSS")}
    legs = name_legs(["A1", "AR", "RH", "RQ", "RB", "NF"], devices, "G", ports)
    assert legs == {"A1": "IB1", "AR": "AR", "RH": "RH", "RQ": "RQ", "RB": "RB", "NF": "NF"}
    # BW0 and BW1 exchanged on the RB pair
    devices[4:6] = [("BW0", "RB2", "RB"), ("BW1", "AR", "RB2")]
    with pytest.raises(LayoutError, match="net RB of a unit reaches no known leg"):
        name_legs(["AR", "RB"], devices, "G", ports)


def test_schematic_counts():
    assert schematic_counts() == {"AR": 4, "RH": 4, "RQ": 12, "RB": 12, "IB1": 8, "IB2": 8, "IB3": 8,
                                  "IB4": 8, "IBUF": 8, "NF": 4}


@pytest.mark.parametrize("old, new, message", [
    (".subckt bias_tree", ".subckt bias_trees", "no subcircuit bias_tree"),
    ("xswh     AR    BW0   RH", "xswh     AR    BW1   RH", "more than one drain net reaches RQ"),
    ("xc2      IB2   PCAS  A2", "xc2      IB2   PD    A2", "net A2 of a unit reaches no known leg"),
])
def test_garbled_schematic_fails(tmp_path, old, new, message):
    text = SCHEMATIC.read_text()
    assert old in text
    path = tmp_path / "bias_tree.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(LayoutError, match=message):
        schematic_counts(path)
    with pytest.raises(LayoutError, match="no schematic"):
        schematic_counts(tmp_path / "absent.spice")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError):
        measure(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(GDS.read_bytes()[:3000])
    with pytest.raises(LayoutError):
        measure(path)


def test_gds_without_labels_fails(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("bias_tree")
    cell.add(gdstk.rectangle((0, 0), (20.8, 2), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0.4, -0.2), (20.4, 2.2), layer=66, datatype=20))
    cell.add(gdstk.rectangle((0, 0), (0.3, 2), layer=68, datatype=20))
    cell.add(gdstk.Label("VDD", (0.1, 1), layer=68, texttype=5))
    library.write_gds(tmp_path / "bare.gds")
    with pytest.raises(LayoutError, match="no BW0, BW1, IB1"):
        measure(tmp_path / "bare.gds")
