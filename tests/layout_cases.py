# ============================================================================
# layout_cases.py   Built GDS and patched layout scripts for the tests
# ============================================================================

import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


class LayoutError(Exception):
    pass


def read_boxes(path, layers, labels):
    """Rectangles of the flattened top cell in nm, by layer name, and its labels.

    layers maps a name to its (layer, datatype), labels a (layer, texttype)
    to the name of the metal that the label marks.
    """
    if not Path(path).is_file():
        raise LayoutError(f"no GDS at {path}")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise LayoutError(f"{path} is not a readable GDS: {error}") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells")
    top = tops[0].copy("flat").flatten()
    if top.paths:
        raise LayoutError(f"{path} holds paths, which this check does not read")

    names = {value: key for key, value in layers.items()}
    boxes = defaultdict(list)
    for polygon in top.polygons:
        layer = names.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = tuple(round(value * 1000) for value in (x0, y0, x1, y1))
        if len(polygon.points) != 4 or abs(polygon.area() * 1e6 - (box[2] - box[0]) * (box[3] - box[1])) > 1:
            raise LayoutError(f"{layer} shape at {x0:.3f}, {y0:.3f} um is not a rectangle")
        boxes[layer].append(box)
    found = [(labels[label.layer, label.texttype], label.text, round(label.origin[0] * 1000),
              round(label.origin[1] * 1000)) for label in top.labels if (label.layer, label.texttype) in labels]
    return boxes, found


def overlap(first, second):
    return min(first[2], second[2]) - max(first[0], second[0]), min(first[3], second[3]) - max(first[1], second[1])


def patched_layout(tmp_path, script, patch):
    """Folder of a copy of a layout script and the drawing module, with one of
    the cases' patches applied."""
    copy = tmp_path / "project"
    (copy / "layout").mkdir(parents=True)
    for name in ("drawing.py", script):
        shutil.copy(ROOT / "layout" / name, copy / "layout")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(CASES / patch)], cwd=copy,
                   check=True, capture_output=True, text=True)
    return copy / "layout"
