# ============================================================================
# test_datasheet.py   Known answers for the datasheet generator's inputs
# ============================================================================

import json
import math
from pathlib import Path

import numpy as np
import pytest

from geode import datasheet

CORNERS = datasheet.CORNERS

TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


# ----------------------------------------------------------------------------
# Written inputs
# ----------------------------------------------------------------------------

def write_table(folder, lines):
    path = folder / "table.md"
    path.write_text(TABLE_HEAD + "".join(line + "\n" for line in lines))
    return path


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def write_sweep(folder):
    """A small model sweep in the layout that `make model-sweep` writes, with made-up figures."""
    folder = Path(folder)
    generator = np.random.default_rng(7)
    for count, corner in enumerate(CORNERS):
        (folder / corner).mkdir(parents=True, exist_ok=True)
        amplitude = np.linspace(0.05, 1.2, 24)
        distortion = 0.1 * (1 + count) * (amplitude / 0.4) ** 2
        lines = ["amplitude_v,thd_pct"] + [f"{a:.6g},{t:.6g}" for a, t in zip(amplitude, distortion)]
        (folder / corner / "thd_sweep.csv").write_text("\n".join(lines) + "\n")
        cutoff = 98.0 + 10 * (count == 2) - 10 * (count == 1) + 1.8 * generator.standard_normal(100)
        offset = 8.3 * generator.standard_normal(100)
        lines = ["run,cutoff_hz,offset_mv"]
        lines += [f"{run},{c:.6g},{o:.6g}" for run, (c, o) in enumerate(zip(cutoff, offset))]
        (folder / corner / "monte_carlo.csv").write_text("\n".join(lines) + "\n")
        summary = {
            "cutoff_hz": float(cutoff.mean()), "gain_1hz_db": -0.08, "noise_uvrms": 150.0 + 10 * count,
            "noise_shares": {"first": 0.6, "second": 0.3, "buffer": 0.1}, "thd_pct_0v4": 0.1 * (1 + count),
            "amplitude_1pct_v": 1.2 if count == 0 else 1.26 / math.sqrt(1 + count),
            "amplitude_1pct_reached": count != 0, "dynamic_range_db": 70.0 - count,
            "mc_cutoff_mean_hz": float(cutoff.mean()), "mc_cutoff_sigma_hz": float(cutoff.std(ddof=1)),
            "mc_offset_sigma_mv": float(offset.std(ddof=1)), "analytic_cutoff_sigma_hz": 1.8,
            "analytic_offset_sigma_mv": 8.3, "gm_ns": 31.5,
        }
        (folder / corner / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    (folder / "command.txt").write_text("python3 -m geode.sweep --runs RUNS --out SWEEP\n")
    return folder


def small_config(tmp_path):
    rows = [
        {"name": "cutoff", "figure": "ac.cutoff_hz", "min": 80.0, "max": 120.0, "unit": "Hz",
         "about": "-3 dB cutoff | nominal", "locked": True},
        {"name": "thd", "figure": "thd.thd_pct", "max": 1.0, "unit": "%", "about": "THD", "locked": True},
        {"name": "dynamic_range", "figure": "model.dynamic_range_db", "min": 64.0, "unit": "dB",
         "stretch": True, "about": "dynamic range", "locked": True},
    ]
    corners = [{"name": name, "process": name[:2], "vdd": 1.8, "temp": 27} for name in CORNERS]
    benches = {"ac": {"name": "ac"}, "thd": {"name": "thd"}, "model": {"name": "model", "command": "x"}}
    return datasheet.Config(Path("small.toml"), "small", rows, corners, benches)


SMALL_TABLE = [
    r"| -3 dB cutoff \| nominal | at least 80, at most 120 | 87.16 | Hz | ss_0c_1v62 | 87.16 | 111.13 "
    r"| met on the schematic |",
    "| THD | at most 1 | 0.031606 | % | ss_0c_1v62 | 0.0055789 | 0.031606 | met on the schematic |",
    "| dynamic range | at least 64 |  | dB |  |  |  | not measured (stretch) |",
]
SMALL_VALUES = [
    "cutoff,tt_27c_1v80,97.90558,Hz,schematic",
    "cutoff,ss_0c_1v62,87.16046,Hz,schematic",
    "cutoff,ff_70c_1v98,111.1303,Hz,schematic",
    "thd,tt_27c_1v80,0.0174357,%,schematic",
    "thd,ss_0c_1v62,0.0316057,%,schematic",
    "thd,ff_70c_1v98,0.0055789,%,schematic",
]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_table_rows_and_limits(tmp_path):
    rows = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    assert [row.about for row in rows] == ["-3 dB cutoff | nominal", "THD", "dynamic range"]
    assert (rows[0].minimum, rows[0].maximum, rows[0].worst) == (80.0, 120.0, 87.16)
    assert (rows[1].minimum, rows[1].maximum) == (None, 1.0)
    assert rows[0].state == "met" and not rows[0].stretch
    assert rows[2].state == "not measured" and rows[2].stretch and rows[2].worst is None


def test_values_in_file_order(tmp_path):
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES))
    assert list(values) == ["cutoff", "thd"]
    assert [value.corner for value in values["cutoff"]] == list(CORNERS)
    assert values["thd"][2].value == pytest.approx(0.0055789)


def test_statistic_is_read_from_the_place(tmp_path):
    line = 'offset,"tt_27c_1v80, sigma of 30 samples",7.06,mV,schematic'
    values = datasheet.read_values(write_values(tmp_path, [line]))
    assert values["offset"][0].corner == "tt_27c_1v80"
    assert values["offset"][0].statistic == "sigma of 30 samples"


@pytest.mark.parametrize("values, minimum, maximum, expected", [
    ([87.2, 111.1], 80, 120, 87.2),       # 7.2 Hz inside the bottom against 8.9 Hz inside the top
    ([111.1, 87.2], 80, 120, 87.2),
    ([85.0, 116.0], 80, 120, 116.0),
    ([116.0, 85.0], 80, 120, 116.0),
    ([0.03, 0.005], None, 1, 0.03),
    ([0.005, 0.03], None, 1, 0.03),
    ([66.0, 63.0], 64, None, 63.0),
    ([63.0, 66.0], 64, None, 63.0),
])
def test_worst_in_both_orders(values, minimum, maximum, expected):
    assert datasheet.worst(values, minimum, maximum) == expected


def test_join_gives_each_corner_and_checks_the_worst(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES))
    rows = datasheet.join_rows(small_config(tmp_path), table, values)
    cutoff, thd, dynamic = rows
    assert cutoff.by_corner == pytest.approx({"tt_27c_1v80": 97.90558, "ss_0c_1v62": 87.16046, "ff_70c_1v98": 111.1303})
    assert cutoff.worst == pytest.approx(87.16046)
    assert thd.worst == pytest.approx(0.0316057)
    assert dynamic.state == "not measured" and dynamic.stretch and not dynamic.by_corner
    assert datasheet.status_text(dynamic) == "unmet, not measured"


def test_samples_give_the_worst_of_each_corner(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, [
        r"| -3 dB cutoff \| nominal | at least 80, at most 120 | 118 | Hz | ff_70c_1v98 sample 2 | 82 | 118 | met |",
        "| THD | at most 1 | 0.5 | % | tt_27c_1v80 | 0.5 | 0.5 | met |",
        "| dynamic range | at least 64 | 63 | dB | ss_0c_1v62 | 63 | 70 | missed (stretch) |",
    ]))
    values = datasheet.read_values(write_values(tmp_path, [
        "cutoff,tt_27c_1v80 sample 1,100,Hz,schematic",
        "cutoff,tt_27c_1v80 sample 2,83,Hz,schematic",
        "cutoff,ff_70c_1v98 sample 1,118,Hz,schematic",
        "cutoff,ff_70c_1v98 sample 2,82,Hz,schematic",
        "thd,tt_27c_1v80,0.5,%,schematic",
        "dynamic_range,tt_27c_1v80,70,dB,configured",
        "dynamic_range,ss_0c_1v62,63,dB,configured",
    ]))
    cutoff, _, dynamic = datasheet.join_rows(small_config(tmp_path), table, values)
    assert cutoff.by_corner == {"tt_27c_1v80": 83.0, "ff_70c_1v98": 118.0}
    assert cutoff.worst == 118.0
    assert dynamic.worst == 63.0 and datasheet.status_text(dynamic) == "unmet"


def test_cell_sources_of_a_run():
    text = "* The cells of bench ac\n* transconductor, extracted by Magic\n.subckt transconductor A B\n.ends\n" \
           "* bias_tree\n.subckt bias_tree A B\n.ends\n"
    assert datasheet.cell_sources(text) == "extracted core, other blocks schematic"
    assert datasheet.cell_sources(text.split("* bias_tree")[0]) == "extracted core"
    assert datasheet.cell_sources("* bias_tree\n.subckt bias_tree A B\n.ends\n") == "schematic"


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.read_table(tmp_path / "table.md")
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", [
    "| THD | at most 1 | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 |",
    "| THD | at most 1 | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 | fine |",
    "| THD | at most one | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 | met |",
    "| THD | at most 1 | nan | % | ss_0c_1v62 | 0.005 | 0.03 | met |",
    "| THD | at most 1 |  | % |  |  |  | met |",
    "| THD | at most 1 | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 | not measured |",
])
def test_garbled_table_fails(tmp_path, line):
    with pytest.raises(datasheet.InputError):
        datasheet.read_table(write_table(tmp_path, [line]))


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| THD | at most 1 | 0.03 | % | ss_0c_1v62 | 0.005 | 0.03 | met |\n")
    with pytest.raises(datasheet.InputError, match="header"):
        datasheet.read_table(path)


@pytest.mark.parametrize("line", ["thd,tt_27c_1v80,0.5%,%,schematic", "thd,tt_27c_1v80,inf,%,schematic",
                                  "thd,tt_27c_1v80,0.5,%", ",tt_27c_1v80,0.5,%,schematic"])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(write_values(tmp_path, [line]))


def test_worst_that_disagrees_with_the_table_fails(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    values = datasheet.read_values(write_values(tmp_path, [line.replace("87.16046", "88.5") for line in SMALL_VALUES]))
    with pytest.raises(datasheet.InputError, match="worst"):
        datasheet.join_rows(small_config(tmp_path), table, values)


def test_unknown_or_missing_rows_fail(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES + ["noise,tt_27c_1v80,150,uVrms,schematic"]))
    with pytest.raises(datasheet.InputError, match="noise"):
        datasheet.join_rows(small_config(tmp_path), table, values)
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES))
    with pytest.raises(datasheet.InputError, match="missing"):
        datasheet.join_rows(small_config(tmp_path), table[:2], values)
    assert datasheet.join_rows(small_config(tmp_path), table[:2], values, draft=True)[2].state == "not run"


def test_measured_row_without_values_fails(tmp_path):
    table = datasheet.read_table(write_table(tmp_path, SMALL_TABLE))
    values = datasheet.read_values(write_values(tmp_path, SMALL_VALUES[:3]))
    with pytest.raises(datasheet.InputError, match="thd"):
        datasheet.join_rows(small_config(tmp_path), table, values)


# ----------------------------------------------------------------------------
# Model sweep
# ----------------------------------------------------------------------------

def test_sweep_is_read(tmp_path):
    sweep = datasheet.read_sweep(write_sweep(tmp_path / "sweep"))
    amplitude, distortion = sweep.thd["ss_0c_1v62"]
    assert amplitude[0] == pytest.approx(0.05) and distortion[-1] == pytest.approx(0.2 * 9)
    assert len(sweep.monte_carlo["ff_70c_1v98"][0]) == 100
    assert sweep.summary["tt_27c_1v80"]["amplitude_1pct_reached"] is False


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "ss_0c_1v62" / "thd_sweep.csv").unlink(),
    lambda folder: (folder / "command.txt").unlink(),
    lambda folder: (folder / "ff_70c_1v98" / "monte_carlo.csv").write_text("run,cutoff_hz\n0,98\n1,99\n"),
    lambda folder: (folder / "tt_27c_1v80" / "thd_sweep.csv").write_text("amplitude_v,thd_pct\n0.1,0.01\n0.05,0.02\n"),
    lambda folder: (folder / "tt_27c_1v80" / "summary.json").write_text('{"cutoff_hz": 98}'),
])
def test_damaged_sweep_fails(tmp_path, damage):
    folder = write_sweep(tmp_path / "sweep")
    damage(folder)
    with pytest.raises(datasheet.InputError):
        datasheet.read_sweep(folder)


def test_generator_refuses_a_missing_sweep(tmp_path, capsys):
    out = tmp_path / "datasheet.rst"
    status = datasheet.main(["--model", str(tmp_path / "absent"), "--signoff", str(tmp_path),
                             "--core", str(tmp_path), "--out", str(out), "--allow-dirty"])
    assert status == 1
    assert "model sweep" in capsys.readouterr().err
    assert not out.exists() and not (tmp_path / "plots").exists()


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def test_device_area_follows_parameters(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt pair A B params: area=50\n"
        "xa A B 0 0 sky130_fd_pr__nfet_01v8 L=4 W={area/4} ad={0.0725*area} as={0.0725*area}\n"
        "xc A 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20\n"
        ".ends pair\n"
        ".subckt top A B\n"
        "x1 A B pair area=200\n"
        "x2 A B pair\n"
        ".ends top\n")
    cells = datasheet.read_subcircuits(tmp_path / "cells.spice")
    assert datasheet.device_area(cells, "pair") == pytest.approx(50 + 2 * 3.625)
    assert datasheet.device_area(cells, "top") == pytest.approx(200 + 2 * 14.5 + 50 + 2 * 3.625)


# ----------------------------------------------------------------------------
# Whole generator
# ----------------------------------------------------------------------------

def write_signoff(folder, config_path, measured, name):
    """A sign-off folder whose rows are unmeasured but for those given as {row: {corner: value}}."""
    config = datasheet.read_config(config_path)
    table, values = [], []
    for row in config.rows:
        about = (row.get("about") or row["name"]).replace("|", r"\|")
        bars = (("least", "min"), ("most", "max"))
        limit = ", ".join(f"at {word} {row[key]:.7g}" for word, key in bars if key in row)
        figures = measured.get(row["name"])
        if figures:
            pick = datasheet.worst(list(figures.values()), row.get("min"), row.get("max"))
            where = next(corner for corner, value in figures.items() if value == pick)
            table.append(f"| {about} | {limit} | {pick:.5g} | {row['unit']} | {where} | {min(figures.values()):.5g}"
                         f" | {max(figures.values()):.5g} | met |")
            values += [f"{row['name']},{corner},{value},{row['unit']},layout" for corner, value in figures.items()]
        else:
            table.append(f"| {about} | {limit} |  | {row['unit']} |  |  |  | not measured |")
    (folder / "spec").mkdir(parents=True)
    write_table(folder / "spec", table)
    write_values(folder / "spec", values)
    (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "OPEN", "inputs": {}}))


def write_runs(folder, bench, file, names, columns):
    for corner in CORNERS:
        run = folder / "spec" / bench / corner
        run.mkdir(parents=True, exist_ok=True)
        lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(columns)]
        (run / file).write_text("\n".join(lines) + "\n")
        (run / "cells.spice").write_text("* The cells of bench x\n* transconductor, extracted by Magic\n"
                                         ".subckt transconductor A\n.ends\n* bias_tree\n.subckt bias_tree A\n.ends\n")


def test_generator_writes_the_datasheet(tmp_path):
    import gdstk

    filter_folder, core_folder = tmp_path / "filter", tmp_path / "core"
    write_signoff(filter_folder, "signoff/geode_lowpass.toml",
                  {"cutoff": {"tt_27c_1v80": 97.9, "ss_0c_1v62": 87.2, "ff_70c_1v98": 111.1}}, "geode_lowpass")
    write_signoff(core_folder, "signoff/transconductor.toml",
                  {"transconductance": {"tt_27c_1v80": 31.5, "ss_0c_1v62": 31.2, "ff_70c_1v98": 31.8}},
                  "transconductor")
    frequency = np.logspace(-1, 4, 50)
    gain = -10 * np.log10(1 + (frequency / 100) ** 4)
    write_runs(filter_folder, "ac", "response.txt", ["frequency", "response"], [frequency, gain])
    write_runs(filter_folder, "ac_tenth", "response.txt", ["frequency", "response"], [frequency / 10, gain])
    write_runs(filter_folder, "noise", "noise_density.txt", ["frequency", "onoise_spectrum"],
               [frequency, 1e-5 / frequency])
    write_runs(core_folder, "transconductor", "log.txt", ["x"], [frequency])

    library = gdstk.Library()
    library.new_cell("transconductor").add(gdstk.rectangle((0, 0), (100, 50)))
    library.write_gds(tmp_path / "core.gds")
    (tmp_path / "core.png").write_bytes(b"picture")

    out = tmp_path / "doc" / "datasheet.rst"
    arguments = ["--signoff", str(filter_folder), "--core", str(core_folder),
                 "--model", str(write_sweep(tmp_path / "sweep")), "--gds", str(tmp_path / "core.gds"),
                 "--layout", str(tmp_path / "core.png"), "--out", str(out), "--allow-dirty"]
    assert datasheet.main(arguments) == 0
    text = out.read_text()
    assert text.startswith(".. This file is generated by geode/datasheet.py (`make datasheet`)")
    for number in range(1, 8):
        assert f"\n{number}. " in text
    assert "100.0 um by 50.0 um" in text
    assert "extracted core, other blocks schematic" in text and "unmet, not measured" in text
    assert "``signoff run signoff/geode_lowpass.toml``" in text
    assert sorted(path.name for path in (out.parent / "plots").iterdir()) == sorted(datasheet.PLOTS.values())

    # a folder without its report is no sign-off run, unless a draft is asked for
    (filter_folder / "report.json").unlink()
    assert datasheet.main(arguments) == 1
    assert datasheet.main(arguments + ["--draft"]) == 0
    assert "Draft." in out.read_text()
