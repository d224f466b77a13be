# ============================================================================
# test_sweep.py   Known answers for the gm/ID table builder
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import sweep  # noqa: E402

THERMAL_27C = sweep.BOLTZMANN * 300.15 / sweep.CHARGE


def exponential_device(slope, early_per_volt, specific=1e-7):
    """wrdata columns of ideal weak-inversion devices, one triple a length."""
    vgs = np.linspace(0.0, 1.2, 601)
    columns = []
    for length in sweep.LENGTHS_UM:
        current = specific * sweep.WIDTH_UM / length * np.exp((vgs - 0.7) / (slope * THERMAL_27C))
        gm = current / (slope * THERMAL_27C)
        gds = current * early_per_volt
        columns += [vgs, current, vgs, gm, vgs, gds]
    return np.column_stack(columns)


def rows_at(rows, length, density):
    return next(row for row in rows
                if row["l_um"] == length and math.isclose(float(row["id_sq_a"]), density, rel_tol=1e-3))


@pytest.mark.parametrize("slope", [1.3, 1.6])
def test_slope_and_gm_over_id(slope):
    rows = sweep.tabulate(exponential_device(slope, 0.1), "nfet_01v8", "tt_27c_1v80", 27.0, 0.0)
    row = rows_at(rows, 4, 1e-9)
    assert float(row["slope_n"]) == pytest.approx(slope, rel=0.01)
    assert float(row["gm_id"]) == pytest.approx(1 / (slope * THERMAL_27C), rel=0.01)
    assert float(row["gds_id"]) == pytest.approx(0.1, rel=0.01)
    assert float(row["gm_gds"]) == pytest.approx(1 / (slope * THERMAL_27C * 0.1), rel=0.01)


def test_gate_voltage_at_density():
    slope = 1.5
    rows = sweep.tabulate(exponential_device(slope, 0.1), "nfet_01v8", "tt_27c_1v80", 27.0, 0.0)
    low, high = rows_at(rows, 2, 1e-9), rows_at(rows, 2, 1e-8)
    # one decade of current density is n UT ln 10 of gate voltage, and it rises
    step = float(high["vgs"]) - float(low["vgs"])
    assert step == pytest.approx(slope * THERMAL_27C * math.log(10), rel=0.02)
    # the device density 1e-7 A/sq is reached at 0.7 V
    assert float(rows_at(rows, 8, 1e-7)["vgs"]) == pytest.approx(0.7, abs=0.002)


def test_missing_columns_fail():
    data = exponential_device(1.4, 0.1)[:, :-6]
    with pytest.raises(ValueError):
        sweep.tabulate(data, "nfet_01v8", "tt_27c_1v80", 27.0, 0.0)


def test_garbled_values_fail():
    data = exponential_device(1.4, 0.1)
    data[10, 1] = np.nan
    with pytest.raises(ValueError):
        sweep.tabulate(data, "nfet_01v8", "tt_27c_1v80", 27.0, 0.0)


def test_falling_current_fails():
    data = exponential_device(1.4, 0.1)
    data[:, 1] = data[::-1, 1]
    with pytest.raises(ValueError):
        sweep.tabulate(data, "nfet_01v8", "tt_27c_1v80", 27.0, 0.0)
