# ----------------------------------------------------------------------------
# test_runs_transient.py : reset transients of findings P2 to P4
# ----------------------------------------------------------------------------
import math

import pytest

from gamutcells.blocks.integrator import design as design_file
from gamutcells.blocks.integrator import runs_transient as runs
from gamutcells.blocks.integrator import sizing

# Stand-in switches close at 1.5 V, the midpoint of the edges at 3.0 V.
CORNER = "slow"
VCM = 1.65


@pytest.fixture(scope="module")
def design():
    return design_file.load()


def settle_time(design):
    return design.rste - runs.EDGE / 2


# ------------------------------------------------------------------ P2 stand-in
def test_ramp_residual_of_an_rc_step_matches_exp(tmp_path, design):
    resistance, capacitance, step = 100.0, 10e-12, 0.29
    values = runs.ramp_settling(tmp_path, CORNER, capacitance, step, VCM, design.rste,
                                runs.ideal_switch(resistance), None)
    tau = resistance * capacitance
    expected = 100 * math.exp(-settle_time(design) / tau)
    assert values["residual_up_pct"] == pytest.approx(expected, rel=0.05)
    assert values["residual_down_pct"] == pytest.approx(expected, rel=0.05)
    assert values["tau_up_ns"] == pytest.approx(tau * 1e9, rel=0.05)


# ------------------------------------------------------------------ P3 stand-in
def test_joined_node_residual_of_a_linear_amplifier_matches_hand(tmp_path, design):
    gm, current, caux, cout = 300e-6, 240e-6, 0.5e-12, 0.1e-12
    amplifier = runs.linear_amplifier(gm, current)
    bias = runs.autozero_bias(tmp_path, CORNER, amplifier, current, design.vint, design.swing)
    assert bias["diode"] == pytest.approx(current / gm, rel=1e-3)
    assert bias["g_up"] == pytest.approx(current / gm, rel=1e-3)

    values = runs.autozero_settling(tmp_path, CORNER, amplifier, runs.ideal_switch(1.0), None, caux, cout,
                                    bias, design.vint, design.swing, VCM, design.rste)
    tau = (caux + cout) / gm
    expected = 100 * cout / (caux + cout) * math.exp(-settle_time(design) / tau)
    assert values["g_up_pct"] == pytest.approx(expected, rel=0.05)
    assert values["g_down_pct"] == pytest.approx(expected, rel=0.05)
    assert values["step_up_v"] == pytest.approx(design.vint + design.swing - current / gm, rel=1e-3)
    assert values["tau_up_ns"] == pytest.approx(tau * 1e9, rel=0.05)


# ------------------------------------------------------------------ P4 stand-in
def injecting_switch(charge, at):
    """An ideal RAMP switch that pulls charge from its A side in 20 ps after at."""
    def lines(label, part, a, b, clk, clkb):
        peak = 2 * charge / 20e-12
        return [*runs.ideal_switch(1.0)(label, part, a, b, clk, clkb),
                f"i{label}inj {a} 0 pwl(0 0 {at * 1e9:.4f}n 0 {(at + 10e-12) * 1e9:.4f}n {peak:g} "
                f"{(at + 20e-12) * 1e9:.4f}n 0)"]
    return lines


def test_charge_from_in_matches_the_plate_left_off_vcm(tmp_path, design):
    c3, c2, extra, wiring, plate_r = 9.9e-12, 0.1e-12, 0.2e-12, 30e-15, 3e3
    release = runs.LEAD + design.phase_gap_ns * 1e-9 + design.rste + runs.EDGE / 2
    values = runs.plate_period(tmp_path, CORNER, injecting_switch(100e-15, release), None,
                               runs.ideal_switch(plate_r), None, c3, c2, extra, wiring, VCM, design)

    # the plate node sees its wiring and C2 in series with RAMP, which floats on C3 and Cp
    plate_c = wiring + c2 * (c3 + extra) / (c2 + c3 + extra)
    assert values["ramp_kick_mv"] == pytest.approx(-100e-15 / (c3 + extra + c2) * 1e3, rel=0.05)
    elapsed = design.window - design.phase_gap_ns * 1e-9 - design.rste - 1.5 * runs.EDGE
    assert values["plate_end_mv"] == pytest.approx(values["plate_kick_mv"]
                                                   * math.exp(-elapsed / (plate_r * plate_c)), rel=0.05)
    # the plate keeps settling for the half edge up to the switch's 1.5 V threshold
    opened = values["plate_end_mv"] * 1e-3 * math.exp(-runs.EDGE / 2 / (plate_r * plate_c))
    charge = -opened * plate_c
    assert values["charge_fc"] == pytest.approx(charge * 1e15, rel=0.05)
    assert charge > 0
    assert values["offset_na"] == pytest.approx(charge / design.period * 1e9, rel=0.05)
    assert values["alpha_error_pct"] == pytest.approx(100 * charge / design.period / design.full_scale, rel=0.05)


# ------------------------------------------------------------------ printed figures
def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    with pytest.raises(runs.RunError):
        runs.simulate(tmp_path, "broken", "* broken deck\nr1 a 0\n.tran 1n 2n\n.end\n", ["x"])


# ------------------------------------------------------------------ worst picks and limits
@pytest.mark.parametrize("values", [{"a": 1.5, "b": -2.5}, {"b": -2.5, "a": 1.5}])
def test_worst_is_the_greatest_magnitude_in_either_order(values):
    assert runs.worst_abs(values) == ("b", -2.5)


@pytest.mark.parametrize("values, name", [({"a": 0.3, "b": 0.1}, "a"), ({"a": 0.1, "b": 0.3}, "b")])
def test_worst_of_unequal_values_in_both_orders(values, name):
    assert runs.worst_abs(values)[0] == name


def test_worst_of_nothing_fails():
    with pytest.raises(runs.RunError):
        runs.worst_abs({})


@pytest.mark.parametrize("value, passed", [(2.0, True), (2.001, False), (-2.001, False), (-1.999, True)])
def test_settling_limit_just_inside_and_past(value, passed):
    assert runs.judge({"other": 0.5, "this": value}, runs.SETTLING) == ("this", value, passed)


def test_fitted_time_constant_of_an_exponential():
    times = [index * 0.5e-9 for index in range(12)]
    series = [0.29 * math.exp(-t / 1.7e-9) for t in times]
    assert runs.fitted_tau(times, series, 0.0, 0.29, 0.0) == pytest.approx(1.7e-9, rel=1e-6)


def test_a_node_that_does_not_decay_fails():
    times = [index * 0.5e-9 for index in range(12)]
    with pytest.raises(runs.RunError):
        runs.fitted_tau(times, [0.01 * (1 + t / 1e-9) for t in times], 0.0, 0.29, 0.0)
    with pytest.raises(runs.RunError):
        runs.fitted_tau(times, [0.0] * len(times), 0.0, 0.29, 0.0)


# ------------------------------------------------------------------ real runs at their corners
def sized():
    """The sizes of the sizing code on the device table."""
    from gamutcells.blocks.integrator import design as design_file, devices

    return sizing.size(design_file.load(), devices.load(), design_file.limits())


def test_ramp_switch_run_at_slow_cold_and_fast(tmp_path, design):
    run = runs.run_p2_ramp_switch(sized(), design, tmp_path)
    assert run.finding == "P2" and run.passed
    assert 0 < run.values["slow_cold_residual_up_pct"] < runs.SETTLING
    assert run.values["slow_cold_residual_up_pct"] > run.values["slow_cold_residual_down_pct"] > 0
    # the sizing code's time constant against the transient's, tightly enough to catch a factor of 2
    assert run.values["slow_cold_tau_up_ns"] == pytest.approx(run.values["predicted_tau_ns"], rel=0.2)


def test_plate_offset_run_at_tt_and_slow(tmp_path, design):
    run = runs.run_p4_plate_offset(sized(), design, tmp_path)
    assert run.finding == "P4" and run.passed
    assert abs(run.values["tt_offset_na"]) < run.values["limit_na"]


# ------------------------------------------------------------------ closed integrator
def leaky_series(start, step, leak, count):
    series = [start]
    for _ in range(count - 1):
        series.append(series[-1] * (1 - leak) + step)
    return series


@pytest.mark.parametrize("leak", [0.0, 1e-3, 2e-2])
def test_leak_of_a_first_order_state_is_read_back(leak):
    runs_ = [leaky_series(0.0, -1e-15, leak, 40), leaky_series(0.0, 10e-15, leak, 40)]
    if leak == 0.0:
        assert runs.leak_fit(runs_) == pytest.approx(0.0, abs=1e-12)
    else:
        assert runs.leak_fit(runs_) == pytest.approx(leak, rel=1e-6)
    assert runs.slope([0.0, 1.0, 2.0, 3.5, 5.0], skip=1) == pytest.approx(4.0 / 3)


def test_a_state_that_does_not_move_gives_no_leak():
    with pytest.raises(runs.RunError, match="did not move"):
        runs.leak_fit([[1e-15] * 10])
    with pytest.raises(runs.RunError, match="too few"):
        runs.slope([0.0, 1.0])


def test_loop_figures_need_every_stimulus(design):
    series = {name: {"out": [1.65] * 10, "in": [1.65] * 10, "charge": leaky_series(0, 1e-15, 1e-3, 10)}
              for name in ("none", "input", "source")}
    with pytest.raises(runs.RunError, match="sink"):
        runs.loop_figures(series, design)


STAND_IN_CAPS = {"C1": 1e-12, "CAUX": 0.28e-12, "C2": 0.1e-12, "C3": 9.9e-12, "ramp": 0.2e-12, "out": 30e-15,
                 "sensor": 20e-12}


def stand_in_loop(folder, design, gm, gout, caps, periods=12):
    amplifier = runs.linear_loop_amplifier(gm, gout, 0.8)
    switch = runs.ideal_switch(runs.LOOP_ON, runs.LOOP_OFF)
    series = {name: runs.loop_series(folder, "tt", amplifier, switch, caps, design, name, periods)
              for name in runs.LOOP_STIMULI}
    return runs.loop_figures(series, design)


def test_high_gain_stand_in_integrates_the_input_and_the_dac_whole(tmp_path, design):
    caps = STAND_IN_CAPS
    values = stand_in_loop(tmp_path, design, 1e-2, 1e-7, caps)
    assert values["out_first_v"] == pytest.approx(design.vcm, abs=1e-3)
    assert abs(values["drift_mv"]) < 1e-3
    # 10 nA over the whole period, the sensor taking (Cs + C2')/(A C1) of it
    assert abs(values["input_fc"]) == pytest.approx(10e-9 * design.period * 1e15, rel=2e-3)
    alpha = (caps["C2"] + caps["C3"] + caps["ramp"]) / caps["C2"]
    assert values["source_alpha"] == pytest.approx(alpha, rel=5e-3)
    assert values["sink_alpha"] == pytest.approx(alpha, rel=5e-3)


def test_finite_gain_stand_in_leaks_through_c2_as_by_hand(tmp_path, design):
    # each reset takes C2 C3/(C2 + C3) times IN's offset -(OUT - level)/A from the IN island
    caps = dict(STAND_IN_CAPS, C2=1e-12, C3=9e-12, ramp=0.0)
    gain = 100.0
    series_c2 = caps["C2"] * caps["C3"] / (caps["C2"] + caps["C3"])
    leak = series_c2 / (gain * caps["C1"] + caps["C1"] + caps["sensor"] + series_c2)
    values = stand_in_loop(tmp_path, design, 1e-3, 1e-3 / gain, caps)
    assert values["leak"] == pytest.approx(leak, rel=0.05)
    assert values["dc_gain"] == pytest.approx(1 / leak, rel=0.05)
    share = caps["C1"] * (1 + 1 / gain) / (caps["C1"] * (1 + 1 / gain) + (caps["sensor"] + series_c2) / gain)
    assert abs(values["input_fc"]) == pytest.approx(10e-9 * design.period * share * 1e15, rel=0.02)


def test_loop_phases_keep_the_plan_order(design):
    lines, times, end = runs.loop_phases(design, 3.3, 3, clr_periods=2)
    assert len(times) == 3
    assert times[0] == pytest.approx(runs.LEAD + 3 * design.period - runs.EDGE)
    assert end == pytest.approx(runs.LEAD + 5 * design.period)
    assert lines[0].startswith("vrst rst 0 pwl(") and lines[4].startswith("vclr clr 0 pwl(")


# ------------------------------------------------------------------ bias start-up
def test_settling_time_of_a_step_is_read_back():
    times = [0.1e-6 * (index + 1) for index in range(600)]
    values = [0.0 if t < 15.05e-6 else 31e-6 for t in times]
    settled, final = runs.settling_time(times, values)
    assert settled == pytest.approx(15.1e-6) and final == pytest.approx(31e-6)


def test_settling_time_of_an_exponential_is_read_back():
    times = [0.1e-6 * (index + 1) for index in range(600)]
    values = [30e-6 * (1 - math.exp(-t / 4e-6)) for t in times]
    settled, _ = runs.settling_time(times, values)
    assert settled == pytest.approx(4e-6 * math.log(100), abs=0.15e-6)


def test_a_supply_still_moving_or_at_zero_is_not_settled():
    times = [0.1e-6 * (index + 1) for index in range(600)]
    assert runs.settling_time(times, [30e-6 * t / times[-1] for t in times])[0] is None
    with pytest.raises(runs.RunError, match="zero"):
        runs.settling_time(times, [0.0] * len(times))


def test_startup_of_a_stepped_stand_in_is_read_back(tmp_path):
    # 30 uA switched on at 15 us, plus IREF into 1 MOhm
    network = ["vsx vdd nx 0", "ix nx 0 pwl(0 0 15u 0 15.01u 30u)", "riref iref 0 1meg"]
    values = runs.startup(tmp_path, "tt", network, 1e-6, {"stand-in": ("vsx", "", "", "")})
    assert values["supply_ua"] == pytest.approx(31.0, rel=1e-3)
    assert values["settle_us"] == pytest.approx(15.1, abs=0.05)
    assert values["after_ramp_us"] == pytest.approx(5.1, abs=0.05)
    assert values["stand-in ua"] == pytest.approx(30.0, rel=1e-3)
