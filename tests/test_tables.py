"""Device table tests"""

import math

import numpy as np
import pytest

from obol_noise import tables
from obol_noise.errors import ObolError
from obol_noise.timing import _compose

NFET = "sky130_fd_pr__nfet_01v8"


def synthetic(kind: str = "nfet") -> tables.DeviceTable:
    """A table with linear charges, so every capacitance is known."""
    gate, drain, bulk = tables.axes()
    x, y, z = np.meshgrid(gate, drain, bulk, indexing="ij")
    values = np.zeros((len(tables.QUANTITIES), len(gate), len(drain), len(bulk)))
    values[tables.GATE_CHARGE] = 3e-16 * x - 1e-16 * y - 2e-16 * z
    values[tables.DRAIN_CHARGE] = -1.5e-16 * x + 2.5e-16 * y - 0.5e-16 * z
    values[tables.BULK_CHARGE] = -0.7e-16 * x - 0.4e-16 * y + 4e-16 * z
    values[tables.SOURCE_CHARGE] = -(values[tables.GATE_CHARGE] + values[tables.DRAIN_CHARGE]
                                     + values[tables.BULK_CHARGE])
    return tables.DeviceTable(NFET, kind, 0.65, 0.15, 27.0, gate, drain, bulk, values)


def test_axes_reach_past_every_rail():
    gate, drain, bulk = tables.axes()
    span = tables.VDD_MAX + 2 * tables.MARGIN
    assert gate[0] <= -span and gate[-1] >= span
    assert drain[0] == 0.0 and drain[-1] >= span
    assert bulk[0] <= -(tables.VDD_MAX + tables.MARGIN) and bulk[-1] >= tables.MARGIN

    # fine steps inside the rails, coarse beyond, fine again where the junctions conduct
    for axis, fine, low, high, above in ((gate, 0.05, -tables.VDD_MAX, tables.VDD_MAX, 0.2),
                                         (drain, 0.05, 0.0, tables.VDD_MAX, 0.2),
                                         (bulk, 0.1, -tables.VDD_MAX, 0.0, 0.05)):
        steps = np.diff(axis)
        first, last = math.floor(low / fine - 1e-9) * fine, math.ceil(high / fine - 1e-9) * fine
        inside = (axis[:-1] >= first - 1e-9) & (axis[1:] <= last + 1e-9)
        below = axis[1:] <= first + 1e-9
        assert np.allclose(steps[inside], fine)
        assert np.allclose(steps[below], 0.2)
        assert np.allclose(steps[~inside & ~below], above)


def test_axis_takes_its_own_step_above_the_inner_span():
    axis = tables.axis(-1.0, 0.3, -0.5, 0.0, 0.25, 0.3, 0.1)
    assert list(axis) == [-1.1, -0.8, -0.5, -0.25, 0.0, 0.1, 0.2, 0.3]


def test_axis_stops_at_the_first_point_past_each_end():
    axis = tables.axis(-1.0, 1.0, -0.5, 0.5, 0.25, 0.3)
    assert list(axis) == [-1.1, -0.8, -0.5, -0.25, 0.0, 0.25, 0.5, 0.8, 1.1]


def test_device_of_unknown_kit_model_fails():
    with pytest.raises(ObolError, match="nokit_nfet"):
        tables.device_of("nokit_nfet")


def test_table_check_rejects_bad_shapes_and_values():
    table = synthetic()
    table.check()
    table.values[0, 1, 1, 1] = np.nan
    with pytest.raises(ObolError, match="not finite"):
        table.check()
    table = synthetic()
    table.gate = table.gate[::-1]
    with pytest.raises(ObolError, match="rising"):
        table.check()


def test_compose_keeps_negative_numbers_apart():
    assert _compose("v", [-2.7, -2.5, -0.0, 0.2]) == "compose v values (-2.7) (-2.5) 0 0.2 0"


def test_read_columns_fails_on_missing_short_and_garbled_files(tmp_path):
    with pytest.raises(ObolError, match="missing"):
        tables._read_columns(tmp_path / "sweep.txt", 2, 3)
    path = tmp_path / "short.txt"
    path.write_text("1 2\n3 4\n")
    with pytest.raises(ObolError, match="2 rows"):
        tables._read_columns(path, 2, 3)
    path.write_text("1 2\n3 x\n5 6\n")
    with pytest.raises(ObolError, match="garbled"):
        tables._read_columns(path, 2, 3)
    path.write_text("1 2\n3 nan\n5 6\n")
    with pytest.raises(ObolError, match="not finite"):
        tables._read_columns(path, 2, 3)


def write_junction(path, low, high, polarity, capacitance):
    count = round((high - low) / tables.JUNCTION_STEP) + 1
    voltage = low + tables.JUNCTION_STEP * np.arange(count)
    rows = [f"{-polarity * value:.12e} {capacitance(value):.12e}" for value in voltage]
    path.write_text("\n".join(rows) + "\n")


def test_junction_charge_of_a_constant_capacitance_is_c_times_v(tmp_path):
    # hand value: 2e-16 F x -1.5 V = -3e-16 C, for either polarity
    for polarity in (1.0, -1.0):
        path = tmp_path / f"junction{polarity}.txt"
        write_junction(path, -2.0, 0.5, polarity, lambda value: 2e-16)
        voltage, charge = tables._junction_charge(path, -2.0, 0.5, polarity)
        assert voltage[0] == pytest.approx(-2.0) and voltage[-1] == pytest.approx(0.5)
        assert np.interp(-1.5, voltage, charge) == pytest.approx(-3e-16, rel=1e-9)
        assert np.interp(0.0, voltage, charge) == pytest.approx(0.0, abs=1e-30)


def test_junction_charge_of_a_linear_capacitance_integrates_exactly(tmp_path):
    # C(v) = (1 + v) fF gives Q(v) = v + v^2 / 2 fC, which trapezoids integrate exactly only for a line
    path = tmp_path / "junction.txt"
    write_junction(path, -0.5, 0.5, 1.0, lambda value: (1.0 + value) * 1e-15)
    voltage, charge = tables._junction_charge(path, -0.5, 0.5, 1.0)
    assert np.interp(0.4, voltage, charge) == pytest.approx((0.4 + 0.08) * 1e-15, rel=1e-9)
    assert np.interp(-0.3, voltage, charge) == pytest.approx((-0.3 + 0.045) * 1e-15, rel=1e-9)


def test_junction_charge_fails_on_wrong_voltages(tmp_path):
    path = tmp_path / "junction.txt"
    write_junction(path, -2.0, 0.5, 1.0, lambda value: 2e-16)
    with pytest.raises(ObolError, match="expected"):
        tables._junction_charge(path, -2.0, 0.5, -1.0)


def test_table_capacitances_of_linear_charges_are_exact():
    found = tables.table_capacitances(synthetic(), tables.CHECK_BIAS)
    assert found[("g", "g")] == pytest.approx(3e-16)
    assert found[("g", "d")] == pytest.approx(-1e-16)
    assert found[("g", "b")] == pytest.approx(-2e-16)
    assert found[("g", "s")] == pytest.approx(0.0, abs=1e-30)
    assert found[("d", "s")] == pytest.approx(-0.5e-16)
    assert found[("b", "b")] == pytest.approx(4e-16)


def test_table_capacitances_need_an_inner_grid_point():
    table = synthetic()
    with pytest.raises(ObolError, match="gate axis"):
        tables.table_capacitances(table, (1.02, 0.5, -0.3))
    with pytest.raises(ObolError, match="drain axis"):
        tables.table_capacitances(table, (1.0, 0.0, -0.3))
    with pytest.raises(ObolError, match="bulk axis"):
        tables.table_capacitances(table, (1.0, 0.5, tables.MARGIN))


def ac_values(found, scale=1.0):
    return {f"cap_{charge}_{driven}": [value * scale] for (charge, driven), value in found.items()}


def charge_values(found, overlap=(0.0, 0.0, 0.0), junctions=(0.0, 0.0)):
    """ngspice's printed charges a step either side of the bias, for capacitances `found` of the
    drain and source rows, with the overlap and junction terms taken back out."""
    cgso, cgdo, _ = overlap
    junction_d, junction_s = junctions
    intrinsic = {key: value for key, value in found.items() if key[0] in ("d", "s") and key[1] != "s"}
    intrinsic[("d", "g")] += cgdo
    intrinsic[("d", "d")] -= cgdo + junction_d
    intrinsic[("d", "b")] += junction_d
    intrinsic[("s", "g")] += cgso
    intrinsic[("s", "b")] += junction_s
    values = {"junction_d": [junction_d], "junction_s": [junction_s]}
    for (charge, driven), value in intrinsic.items():
        values[f"charge_{charge}_{driven}_up"] = [value * tables.CHARGE_STEP]
        values[f"charge_{charge}_{driven}_down"] = [-value * tables.CHARGE_STEP]
    return values


def built(scale_gate: float = 1.0, scale_drain: float = 1.0, scale_ac_drain: float = 1.0) -> tables.BuiltTable:
    table = synthetic()
    found = tables.table_capacitances(table, tables.CHECK_BIAS)
    values = ac_values(found)
    values["cap_g_g"] = [found[("g", "g")] * scale_gate]
    values["cap_d_g"] = [found[("d", "g")] * scale_ac_drain]
    reference = {key: value * (scale_drain if key[0] == "d" else 1.0) for key, value in found.items()}
    values.update(charge_values(reference))
    return tables.BuiltTable(table, tables.capacitance_checks(table, values, "job"), "key", False, 0.0)


def test_capacitance_check_passes_just_inside_the_bound_and_fails_just_past_it():
    tables.judge(built(scale_gate=1.0 / 1.019))
    with pytest.raises(ObolError, match=r"dQg/dVg .*bound 2%"):
        tables.judge(built(scale_gate=1.0 / 1.021))
    tables.judge(built(scale_drain=1.0 / 1.019))
    with pytest.raises(ObolError, match=r"dQd/dV. .*from ngspice's charges.*bound 2%"):
        tables.judge(built(scale_drain=1.0 / 1.021))


def test_listed_miss_passes_and_is_printed():
    result = built(scale_gate=1.0 / 1.05)
    key = "noise:capacitance:sky130_fd_pr__nfet_01v8/27C/dQg/dVg"
    assert tables.miss_key(result.table, result.worst) == key
    printed = []
    tables.judge(result, {key}, printed.append)
    assert printed and printed[0].startswith(f"MISS {key} (listed)")
    with pytest.raises(ObolError, match="stands on no row"):
        tables.judge(result, {"noise:capacitance:other"}, printed.append)


def test_ac_figure_of_the_drain_row_is_listed_not_held():
    result = built(scale_ac_drain=1.5)
    tables.judge(result)
    assert result.worst_partition.charge == "d" and result.worst_partition.voltage == "g"
    assert result.worst_partition.error == pytest.approx(1 / 3)


def test_charge_capacitances_by_hand():
    # hand values: dQd/dVg = (-1e-19 - 1e-19) / 2 mV - cgdo 0.1 fF = -0.2 fF; dQs/dVb = 0 - capbs 0.3 fF
    values = {"junction_d": [0.2e-15], "junction_s": [0.3e-15]}
    for charge in ("d", "s"):
        for driven in ("g", "d", "b"):
            values[f"charge_{charge}_{driven}_up"] = [0.0]
            values[f"charge_{charge}_{driven}_down"] = [0.0]
    values["charge_d_g_up"], values["charge_d_g_down"] = [-1e-19], [1e-19]
    found = tables.charge_capacitances(values, (0.05e-15, 0.1e-15, 0.0), 1.0, "job")
    assert found[("d", "g")] == pytest.approx(-0.2e-15)
    assert found[("d", "d")] == pytest.approx(0.3e-15)
    assert found[("d", "b")] == pytest.approx(-0.2e-15)
    assert found[("d", "s")] == pytest.approx(0.1e-15)
    assert found[("s", "g")] == pytest.approx(-0.05e-15)
    assert found[("s", "b")] == pytest.approx(-0.3e-15)
    del values["junction_s"]
    with pytest.raises(ObolError, match="junction_s"):
        tables.charge_capacitances(values, (0.05e-15, 0.1e-15, 0.0), 1.0, "job")


def test_worst_check_picks_the_largest_error_in_either_order():
    small = tables.CapacitanceCheck("g", "g", 1.01, 1.0, "AC")
    large = tables.CapacitanceCheck("b", "d", 1.05, 1.0, "AC")
    assert tables.worst_check([small, large]) is large
    assert tables.worst_check([large, small]) is large
    with pytest.raises(ObolError):
        tables.worst_check([])


def test_capacitance_checks_fail_on_a_missing_or_zero_ac_value():
    table = synthetic()
    found = tables.table_capacitances(table, tables.CHECK_BIAS)
    values = ac_values(found) | charge_values(found)
    del values["cap_b_s"]
    with pytest.raises(ObolError, match="cap_b_s"):
        tables.capacitance_checks(table, values, "job")
    values = ac_values(found) | charge_values(found)
    values["cap_g_s"] = [0.0]
    with pytest.raises(ObolError, match="zero"):
        tables.capacitance_checks(table, values, "job")


def test_added_charge_by_hand():
    # hand value: -0.16 fF x 1.8 V of overlap and -(0.1 fF x -1.0 V) of junction = -0.188 fC
    table = synthetic()
    table.overlap = (0.2e-15, 0.16e-15, 0.0)
    voltage = np.linspace(-2.7, 0.6, 331)
    table.junction = np.vstack((voltage, np.full_like(voltage, 0.3e-15), np.full_like(voltage, 0.1e-15)))
    assert tables.added_charge(table, "drain", 1.8, -1.0) == pytest.approx(-0.188e-15, rel=1e-9)
    assert tables.added_charge(table, "source", 1.8, -1.0) == pytest.approx(-0.06e-15, rel=1e-9)
    with pytest.raises(ObolError, match="outside"):
        tables.added_charge(table, "drain", 1.8, -3.0)


def test_stored_table_round_trips_and_a_garbled_one_fails(tmp_path):
    table = synthetic()
    table.overlap = (1e-16, 2e-16, 3e-18)
    table.junction = np.zeros((3, 4))
    path = tmp_path / "table.npz"
    tables._store(table, path)
    back = tables._stored(path)
    assert back.overlap == table.overlap and np.array_equal(back.values, table.values)
    path.write_bytes(b"garbled")
    with pytest.raises(ObolError, match="garbled"):
        tables._stored(path)
