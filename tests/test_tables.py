"""Device table tests"""

import inspect
import math

import numpy as np
import pytest

from obol_noise.noise import table_checks, tables
from obol_noise.errors import ObolError
from obol_noise.spice import compose_vector

NFET = "sky130_fd_pr__nfet_01v8"


# intrinsic charges of the made-up table: coefficients of x, y and z, in C/V
INTRINSIC = {"g": (3e-16, -1e-16, -2e-16), "d": (-1.5e-16, 2.5e-16, -0.5e-16), "b": (-0.7e-16, -0.4e-16, 4e-16)}
INTRINSIC["s"] = tuple(-sum(row[axis] for row in INTRINSIC.values()) for axis in range(3))
OVERLAP = (0.2e-16, 0.3e-16, 0.05e-16)
JUNCTIONS = (0.6e-16, 0.9e-16)       # drain and source junction capacitance, F


def intrinsic(terminal: str, x: float, y: float, z: float):
    gate, drain, bulk = INTRINSIC[terminal]
    return gate * x + drain * y + bulk * z


def synthetic(kind: str = "nfet") -> tables.DeviceTable:
    """A table with linear intrinsic charges and constant overlap and junction capacitances, so every
    capacitance and charge is known."""
    gate, drain, bulk = tables.axes()
    x, y, z = np.meshgrid(gate, drain, bulk, indexing="ij")
    cgso, cgdo, cgbo = OVERLAP
    junction_d, junction_s = JUNCTIONS
    values = np.zeros((len(tables.QUANTITIES), len(gate), len(drain), len(bulk)))
    values[tables.GATE_CHARGE] = intrinsic("g", x, y, z) + cgso * x + cgdo * (x - y) + cgbo * (x - z)
    values[tables.DRAIN_CHARGE] = intrinsic("d", x, y, z) - cgdo * (x - y) - junction_d * (z - y)
    values[tables.SOURCE_CHARGE] = intrinsic("s", x, y, z) - cgso * x - junction_s * z
    values[tables.BULK_CHARGE] = intrinsic("b", x, y, z) - cgbo * (x - z) + junction_s * z + junction_d * (z - y)
    voltage = np.round(np.arange(round(bulk[0] * 100), round(bulk[-1] * 100) + 1) * 0.01, 9)
    junction = np.vstack((voltage, np.full_like(voltage, junction_s), np.full_like(voltage, junction_d)))
    return tables.DeviceTable(NFET, kind, 0.65, 0.15, 27.0, gate, drain, bulk, values, OVERLAP, junction)


def test_axes_reach_past_every_rail():
    gate, drain, bulk = tables.axes()
    span = tables.VDD_MAX + 2 * tables.MARGIN
    assert gate[0] <= -span and gate[-1] >= span
    assert drain[0] == 0.0 and drain[-1] >= span
    assert bulk[0] <= -(tables.VDD_MAX + tables.MARGIN) and bulk[-1] >= tables.MARGIN

    # fine steps inside the rails, coarse beyond, fine again where the junctions conduct
    low_drain = drain[drain <= tables.LOW_DRAIN_SPAN + 1e-9]
    assert np.allclose(np.diff(low_drain), tables.LOW_DRAIN_STEP)
    assert low_drain[-1] == pytest.approx(tables.LOW_DRAIN_SPAN)
    for axis, fine, low, high, above in ((gate, 0.05, -tables.VDD_MAX, tables.VDD_MAX, 0.2),
                                         (drain[len(low_drain) - 1:], 0.05, tables.LOW_DRAIN_SPAN, tables.VDD_MAX, 0.2),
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
    assert compose_vector("v", [-2.7, -2.5, -0.0, 0.2]) == "compose v values (-2.7) (-2.5) 0 0.2 0"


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
    cgso, cgdo, cgbo = OVERLAP
    junction_d, junction_s = JUNCTIONS
    found = table_checks.table_capacitances(synthetic(), tables.CHECK_BIAS)
    assert found[("g", "g")] == pytest.approx(3e-16 + cgso + cgdo + cgbo)
    assert found[("g", "d")] == pytest.approx(-1e-16 - cgdo)
    assert found[("g", "b")] == pytest.approx(-2e-16 - cgbo)
    assert found[("g", "s")] == pytest.approx(-cgso)
    assert found[("d", "s")] == pytest.approx(-0.5e-16)
    assert found[("b", "b")] == pytest.approx(4e-16 + cgbo + junction_d + junction_s)


def test_table_capacitances_need_an_inner_grid_point():
    table = synthetic()
    with pytest.raises(ObolError, match="gate axis"):
        table_checks.table_capacitances(table, (1.02, 0.5, -0.3))
    with pytest.raises(ObolError, match="drain axis"):
        table_checks.table_capacitances(table, (1.0, 0.0, -0.3))
    with pytest.raises(ObolError, match="bulk axis"):
        table_checks.table_capacitances(table, (1.0, 0.5, tables.MARGIN))


def ac_values(found, scale=1.0):
    """What the AC runs print at both charge biases, where the made-up table's linear charges give the same
    capacitances."""
    return {f"cap_{charge}_{driven}_{bias}": [value * scale] for (charge, driven), value in found.items()
            for bias in tables.CHARGE_BIASES}


def charge_values(scale_drain: float = 1.0, shifts: dict | None = None) -> dict[str, list[float]]:
    """What ngspice prints at each charge bias for the made-up table: the four intrinsic charges at the
    bias, moved by `shifts` (C, by terminal and bias), and a step either side on each terminal, with the
    drain row's differences scaled."""
    shifts = shifts or {}
    junction_d, junction_s = JUNCTIONS
    values = {}
    for bias, (x, y, z) in tables.CHARGE_BIASES.items():
        values[f"capbd_{bias}"] = [junction_d]
        values[f"capbs_{bias}"] = [junction_s]
        for terminal in tables.TERMINALS:
            values[f"q{terminal}_{bias}"] = [intrinsic(terminal, x, y, z) + shifts.get((terminal, bias), 0.0)]
            scale = scale_drain if terminal == "d" else 1.0
            for axis, driven in enumerate(("g", "d", "b")):
                for side, sign in (("up", 1.0), ("down", -1.0)):
                    moved = [x, y, z]
                    moved[axis] += sign * tables.CHARGE_STEP
                    values[f"q{terminal}_{bias}_{driven}_{side}"] = [intrinsic(terminal, *moved) * scale]
    return values


def own_capacitance(terminal: str) -> float:
    """The terminal's own capacitance in the made-up table, overlap and junction included."""
    cgso, cgdo, cgbo = OVERLAP
    junction_d, junction_s = JUNCTIONS
    gate, drain, bulk = INTRINSIC[terminal]
    return {"g": gate + cgso + cgdo + cgbo, "d": drain + cgdo + junction_d,
            "s": -(gate + drain + bulk) + cgso + junction_s, "b": bulk + cgbo + junction_d + junction_s}[terminal]


def built(scale_gate: float = 1.0, scale_drain: float = 1.0, scale_ac_drain: float = 1.0,
          shifts: dict | None = None, bias: str = "grid", scale_bulk: float = 1.0) -> table_checks.BuiltTable:
    """The made-up table's checks, with ngspice's AC gate and bulk rows at one bias scaled."""
    table = synthetic()
    found = table_checks.table_capacitances(table, tables.CHECK_BIAS)
    values = ac_values(found)
    values[f"cap_g_g_{bias}"] = [found[("g", "g")] * scale_gate]
    values[f"cap_b_d_{bias}"] = [found[("b", "d")] * scale_bulk]
    values[f"cap_d_g_{bias}"] = [found[("d", "g")] * scale_ac_drain]
    values.update(charge_values(scale_drain, shifts))
    return table_checks.BuiltTable(table, table_checks.table_checks(table, values, "job"), "key", False, 0.0)


def test_between_bias_is_off_every_grid_line_inside_the_fine_steps():
    gate, drain, bulk = tables.axes()
    x, y, z = tables.CHARGE_BIASES["between"]
    for axis, value, step in ((gate, x, 0.05), (drain, y, 0.05), (bulk, z, 0.1)):
        print(f"placing {value:g} V between the grid lines")
        above = int(np.searchsorted(axis, value))
        assert axis[above - 1] < value < axis[above]
        assert axis[above] - axis[above - 1] == pytest.approx(step)
    assert tables.CHARGE_BIASES["grid"] == tables.CHECK_BIAS


def test_deck_prints_every_charge_value_that_the_check_reads():
    print("reading the print lines of the charge runs")
    printed = {line.split()[1] for line in tables._charge_runs(1.0).splitlines() if line.startswith("print ")}
    assert printed == set(charge_values()) | {"done_charges"}
    assert "alter vg dc = -1.025" in tables._charge_runs(-1.0)


def test_capacitances_from_ngspice_charges_are_exact_on_linear_charges():
    for bias in tables.CHARGE_BIASES:
        print(f"capacitances from the charges {table_checks.BIAS_TEXT[bias]}")
        found = table_checks.charge_capacitances(charge_values(), OVERLAP, "job", bias)
        reference = table_checks.table_capacitances(synthetic(), tables.CHECK_BIAS)
        for key, value in reference.items():
            assert found[key] == pytest.approx(value, rel=1e-6, abs=1e-24), key


def test_intrinsic_charge_is_read_back_at_both_biases():
    result = built()
    charges = [check for check in result.checks if isinstance(check, table_checks.ChargeCheck)]
    assert sorted((check.bias, check.terminal) for check in charges) == sorted(
        (bias, terminal) for bias in tables.CHARGE_BIASES for terminal in tables.TERMINALS)
    for check in charges:
        print(f"q{check.terminal} {table_checks.BIAS_TEXT[check.bias]}: {check.describe()}")
        assert check.table == pytest.approx(intrinsic(check.terminal, *tables.CHARGE_BIASES[check.bias]),
                                            rel=1e-9, abs=1e-27)
        step = 0.1 if check.terminal == "b" else 0.05
        assert check.step_charge == pytest.approx(own_capacitance(check.terminal) * step, rel=1e-6)
        assert check.error < 1e-6
    table_checks.judge(result)


@pytest.mark.parametrize("bias", ["grid", "between"])
@pytest.mark.parametrize("terminal", ["g", "d", "s", "b"])
def test_charge_check_passes_just_inside_the_bound_and_fails_just_past_it(bias, terminal):
    step = (0.1 if terminal == "b" else 0.05) * own_capacitance(terminal)
    for sign in (1.0, -1.0):
        # ngspice's charge moves, so the table lies below it for a positive sign
        print(f"q{terminal} {table_checks.BIAS_TEXT[bias]} off by {sign * 0.99:+g} and {sign * 1.01:+g} of the bound")
        table_checks.judge(built(shifts={(terminal, bias): sign * 0.99 * table_checks.CHECK_BOUND * step}))
        result = built(shifts={(terminal, bias): sign * 1.01 * table_checks.CHECK_BOUND * step})
        assert result.worst.key == "noise:charge" and result.worst.error == pytest.approx(0.0202, rel=1e-4)
        with pytest.raises(ObolError, match=rf"noise:charge: q{terminal} {table_checks.BIAS_TEXT[bias]} .*bound 2%"):
            table_checks.judge(result)


@pytest.mark.parametrize("name", ["qs_between", "qg_grid", "qb_grid_d_up", "qd_between_g_down", "capbd_between",
                                  "capbs_grid"])
def test_missing_charge_print_fails(name):
    print(f"reading the charge check without {name}")
    table = synthetic()
    values = ac_values(table_checks.table_capacitances(table, tables.CHECK_BIAS)) | charge_values()
    del values[name]
    with pytest.raises(ObolError, match=name):
        table_checks.table_checks(table, values, "job")


def test_own_capacitance_that_is_not_positive_fails():
    print("reading a gate whose own capacitance from ngspice's charges is negative")
    table = synthetic()
    values = ac_values(table_checks.table_capacitances(table, tables.CHECK_BIAS)) | charge_values()
    values["qg_between_g_up"], values["qg_between_g_down"] = values["qg_between_g_down"], values["qg_between_g_up"]
    with pytest.raises(ObolError, match="not positive"):
        table_checks.table_checks(table, values, "job")


@pytest.mark.parametrize("bias", ["grid", "between"])
@pytest.mark.parametrize("row", ["gate", "bulk"])
def test_capacitance_check_passes_just_inside_the_bound_and_fails_just_past_it(bias, row):
    name = "dQg/dVg" if row == "gate" else "dQb/dVd"
    for sign in (1.0, -1.0):
        # AC reads the table's value over 1 + share, so the table lies above it for a positive share
        print(f"holding {name} {table_checks.BIAS_TEXT[bias]} by AC at {sign * 0.99:+g} and {sign * 1.01:+g} of the bound")
        inside, past = (1.0 / (1.0 + sign * share * table_checks.CHECK_BOUND) for share in (0.99, 1.01))
        table_checks.judge(built(bias=bias, **{f"scale_{row}": inside}))
        result = built(bias=bias, **{f"scale_{row}": past})
        assert result.worst.error == pytest.approx(1.01 * table_checks.CHECK_BOUND, rel=1e-9)
        assert result.worst.bias == bias
        with pytest.raises(ObolError, match=rf"noise:capacitance: {name} {table_checks.BIAS_TEXT[bias]} .*bound 2%"):
            table_checks.judge(result)


def test_judge_fails_on_any_miss_and_takes_no_list():
    print("judging a table whose dQg/dVg misses by 5%")
    for function in (table_checks.judge, table_checks.build_tables, table_checks.load_tables):
        assert "listed" not in inspect.signature(function).parameters
    printed = []
    with pytest.raises(ObolError, match="misses 1 held check"):
        table_checks.judge(built(scale_gate=1.0 / 1.05), printed.append)
    assert len(printed) == 1 and printed[0].startswith("MISS noise:capacitance sky130_fd_pr__nfet_01v8 table at 27 C")


def test_drain_and_source_capacitances_are_reported_not_held():
    print("judging a table whose drain row misses by 5% from the charges and 50% by AC")
    result = built(scale_drain=1.0 / 1.05, scale_ac_drain=1.5)
    table_checks.judge(result)
    assert {(check.charge, check.method, check.bias) for check in result.reported} == {
        (terminal, method, bias) for terminal in ("d", "s") for method in ("AC", "charges")
        for bias in tables.CHARGE_BIASES}
    assert len(result.reported) == 32
    assert result.worst_partition.charge == "d" and result.worst_partition.voltage == "g"
    assert result.worst_partition.error == pytest.approx(1 / 3)
    drain = [check for check in result.reported if check.method == "charges" and check.charge == "d"]
    assert max(check.error for check in drain) == pytest.approx(0.05, rel=1e-3)


def test_charge_capacitances_by_hand():
    # hand values: dQd/dVg = (-1e-19 - 1e-19) / 2 mV - cgdo 0.1 fF = -0.2 fF; dQs/dVb = 0 - capbs 0.3 fF
    values = {"capbd_grid": [0.2e-15], "capbs_grid": [0.3e-15]}
    for charge in tables.TERMINALS:
        for driven in ("g", "d", "b"):
            values[f"q{charge}_grid_{driven}_up"] = [0.0]
            values[f"q{charge}_grid_{driven}_down"] = [0.0]
    values["qd_grid_g_up"], values["qd_grid_g_down"] = [-1e-19], [1e-19]
    found = table_checks.charge_capacitances(values, (0.05e-15, 0.1e-15, 0.02e-15), "job")
    assert found[("d", "g")] == pytest.approx(-0.2e-15)
    assert found[("d", "d")] == pytest.approx(0.3e-15)
    assert found[("d", "b")] == pytest.approx(-0.2e-15)
    assert found[("d", "s")] == pytest.approx(0.1e-15)
    assert found[("s", "g")] == pytest.approx(-0.05e-15)
    assert found[("s", "b")] == pytest.approx(-0.3e-15)
    assert found[("g", "g")] == pytest.approx(0.17e-15)
    assert found[("b", "b")] == pytest.approx(0.52e-15)
    assert found[("b", "s")] == pytest.approx(-0.3e-15)
    del values["capbs_grid"]
    with pytest.raises(ObolError, match="capbs_grid"):
        table_checks.charge_capacitances(values, (0.05e-15, 0.1e-15, 0.0), "job")


def check_pair(kind: str, small_error: float, large_error: float):
    if kind == "AC":
        return (table_checks.CapacitanceCheck("g", "g", 1.0 + small_error, 1.0, "AC"),
                table_checks.CapacitanceCheck("b", "d", 1.0 + large_error, 1.0, "AC"))
    if kind == "reported":
        return (table_checks.CapacitanceCheck("d", "g", 1.0 + small_error, 1.0, "AC"),
                table_checks.CapacitanceCheck("s", "d", 1.0 + large_error, 1.0, "AC"))
    return (table_checks.ChargeCheck("g", kind, 1e-16 + small_error * 1e-17, 1e-16, 1e-17),
            table_checks.ChargeCheck("s", kind, 1e-16 - large_error * 1e-17, 1e-16, 1e-17))


def test_worst_check_picks_the_largest_error_in_either_order():
    small = table_checks.CapacitanceCheck("g", "g", 1.01, 1.0, "AC")
    large = table_checks.CapacitanceCheck("b", "d", 1.05, 1.0, "AC")
    assert table_checks.worst_check([small, large]) is large
    assert table_checks.worst_check([large, small]) is large
    with pytest.raises(ObolError):
        table_checks.worst_check([])


@pytest.mark.parametrize("kind", ["AC", "reported", "grid", "between"])
def test_worst_figures_of_a_table_in_either_order(kind):
    table = synthetic()
    small, large = check_pair(kind, 0.01, 0.015)
    others = [other for pair in (check_pair(name, 0.001, 0.002) for name in ("AC", "reported", "grid", "between")
                                 if name != kind) for other in pair]
    for order in ((small, large), (large, small)):
        print(f"picking the worst {kind} figure of {order[0].error:.3f} and {order[1].error:.3f}")
        result = table_checks.BuiltTable(table, others + list(order), "key", False, 0.0)
        worst = {"AC": lambda: result.worst_ac, "reported": lambda: result.worst_partition,
                 "grid": lambda: result.worst_charge("grid"), "between": lambda: result.worst_charge("between")}[kind]()
        assert worst is large
        if kind != "reported":
            assert result.worst is large


def test_capacitance_checks_fail_on_a_missing_or_zero_ac_value():
    table = synthetic()
    found = table_checks.table_capacitances(table, tables.CHECK_BIAS)
    values = ac_values(found) | charge_values()
    del values["cap_b_s_between"]
    with pytest.raises(ObolError, match="cap_b_s_between"):
        table_checks.table_checks(table, values, "job")
    values = ac_values(found) | charge_values()
    values["cap_g_s_grid"] = [0.0]
    with pytest.raises(ObolError, match="cap_g_s_grid is zero"):
        table_checks.table_checks(table, values, "job")


def test_added_charges_by_hand():
    # hand values at 1 V gate, 0.5 V drain and -0.3 V bulk, from the made-up overlap and junctions
    cgso, cgdo, cgbo = OVERLAP
    junction_d, junction_s = JUNCTIONS
    found = tables.added_charges(synthetic(), 1.0, 0.5, -0.3)
    assert found[0] == pytest.approx(cgso * 1.0 + cgdo * 0.5 + cgbo * 1.3)
    assert found[1] == pytest.approx(-cgdo * 0.5 + junction_d * 0.8)
    assert found[2] == pytest.approx(-cgso * 1.0 + junction_s * 0.3)
    assert found[3] == pytest.approx(-cgbo * 1.3 - junction_s * 0.3 - junction_d * 0.8)
    with pytest.raises(ObolError, match="outside its junction sweep"):
        tables.added_charges(synthetic(), 1.0, 0.5, 2.0)
    table = synthetic()
    table.junction = None
    with pytest.raises(ObolError, match="no junction sweep"):
        tables.added_charges(table, 1.0, 0.5, -0.3)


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
    tables.store_table(table, path)
    back = tables.stored_table(path)
    assert back.overlap == table.overlap and np.array_equal(back.values, table.values)
    path.write_bytes(b"garbled")
    with pytest.raises(ObolError, match="garbled"):
        tables.stored_table(path)
