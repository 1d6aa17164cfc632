# ----------------------------------------------------------------------------
# test_runs_static.py : static, noise and mismatch runs on stand-ins
# ----------------------------------------------------------------------------
import math

import pytest

from gamutcells import spice
from gamutcells.blocks.integrator import design as design_file
from gamutcells.blocks.integrator import runs_static as runs

K = 1.380649e-23


@pytest.fixture(scope="module")
def design():
    return design_file.load()


# ------------------------------------------------------------------ printed values
def test_missing_printed_value_fails():
    with pytest.raises(runs.RunError, match="printed no gain1"):
        runs.need({"gain0": 50.0}, "gain0", "gain1")


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nr1 a 0 1k\nxmissing a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(runs.RunError, match="ngspice failed"):
        runs.simulate(deck, tmp_path)


# ------------------------------------------------------------------ picks
@pytest.mark.parametrize("values", [{"slow": 44.0, "fast": 51.0}, {"fast": 51.0, "slow": 44.0}])
def test_least_gain_in_both_orders(values):
    assert runs.least(values) == ("slow", 44.0)


def test_least_of_nothing_fails():
    with pytest.raises(runs.RunError):
        runs.least({})


# ------------------------------------------------------------------ noise
def test_negative_contribution_fails():
    found = {"nddac:onoise_total": 1e-10, "nddac:onoise_total.m.xndout.mfet": 1e-10,
             "nddac:onoise_total.m.xndfilter.mfet.id": -1e-13}
    with pytest.raises(runs.RunError, match="negative noise"):
        runs.contributions(found, "nddac")


def test_contributions_keep_whole_devices_only():
    found = {"nddac:onoise_total": 1e-10, "nddac:onoise_total.m.xndout.mfet": 1e-10,
             "nddac:onoise_total.m.xndout.mfet.1overf": 9e-11, "nddac:onoise_total_rndfilter": 2e-11,
             "nddac:onoise_total_rndfilter_thermal": 2e-11}
    assert runs.contributions(found, "nddac") == {"m.xndout.mfet": 1e-10, "rndfilter": 2e-11}


def test_no_contribution_fails():
    with pytest.raises(runs.RunError, match="no device contribution"):
        runs.contributions({"nddac:onoise_total": 1e-10}, "nddac")


def test_reduction_of_a_bare_output_device_is_alpha():
    # the output device alone against its own reference at IDAC/alpha gives 10 log10(alpha)
    assert runs.reduction_db(2e-10, 2e-10, 100) == pytest.approx(20.0, abs=1e-12)
    # doubling the DAC path noise power costs 3.01 dB
    assert runs.reduction_db(2e-10, 2e-10 * math.sqrt(2), 100) == pytest.approx(16.99, abs=0.01)


def test_switch_conductance_adds_the_junction_and_refuses_a_negative():
    assert runs.switch_conductance(1e-13, 4e-12) == pytest.approx(4.1e-12)
    with pytest.raises(runs.RunError, match="negative conductance"):
        runs.switch_conductance(-1e-13, 4e-12)


def test_resistor_current_noise_against_4kt_over_r(tmp_path):
    # the noise plumbing of the run on a resistor into a sense source, 27 C, 10 Hz to 4 kHz
    resistance = 1e6
    low, high = runs.BAND
    deck = "\n".join([
        "* resistor current noise", ".temp 27",
        "vin a 0 dc 0 ac 1", "rload a 0 1k",
        "vsense b 0 dc 0", f"rnoisy b c {resistance:g}", "vhold c 0 dc 0", "hsense isense 0 vsense 1",
        ".control", f"noise v(isense) vin dec {runs.NOISE_STEPS} {low:g} {high:g} 1",
        "echo section rdac", "print all", "echo section none", ".endc", ".end", ""])
    found = runs.simulate(deck, tmp_path)
    expected = math.sqrt(4 * K * 300.15 / resistance * (high - low))
    assert found["rdac:onoise_total"] == pytest.approx(expected, rel=0.01)
    assert runs.contributions(found, "rdac")["rnoisy"] == pytest.approx(expected, rel=0.01)


# ------------------------------------------------------------------ gain
def test_servoed_gain_of_an_ideal_transconductor_into_a_resistor(tmp_path, design):
    # gm 1 mS into 1 MOhm from 3.3 V: dOUT/dG is -1000 (60 dB) at every OUT
    deck = "\n".join(["* ideal transconductor", "vdd vdd 0 3.3", "rload vdd out 1e6", "gm1 out 0 g 0 1e-3",
                      *runs.servo_lines(design, {"id": "i(vdd)", "gm": "1e-3", "gds": "0"})])
    (where, gain), table = runs.gain_figures(runs.simulate(deck, tmp_path), design)
    assert gain == pytest.approx(60.0, abs=0.01)
    assert len(table) == 11 and table[0]["out"] == pytest.approx(design.vint - design.swing, abs=1e-3)
    assert table[-1]["g"] == pytest.approx((3.3 - table[-1]["out"]) / 1e3, rel=1e-3)


def test_servo_that_misses_its_point_fails(design):
    found = {}
    for index, target in enumerate(runs.gain_points(design)):
        found.update({f"out{index}": target + (0.01 if index == 3 else 0), f"g{index}": 0.8,
                      f"id{index}": 2e-5, f"gm{index}": 3e-4, f"gds{index}": 1e-6, f"gain{index}": 50.0})
    with pytest.raises(runs.RunError, match="servo left OUT"):
        runs.gain_figures(found, design)


@pytest.mark.parametrize("ngspice, agrees", [(3.19e-4, True), (3.55e-4, False), (2.85e-4, False),
                                             (3.51e-4, True), (2.89e-4, True)])
def test_gm_agreement_just_inside_and_past_ten_percent(ngspice, agrees):
    assert runs.gm_agrees(ngspice, 3.2e-4) is agrees


def test_m1_gm_from_ngspice_agrees_with_the_sizing_at_tt(tmp_path, design):
    from gamutcells.blocks.integrator import devices, sizing

    result = sizing.size(design, devices.load(), design_file.limits())
    run = runs.run_p5_gain(result, design, tmp_path, corners=["tt"])
    assert run.values["tt_gm_sizing"] == pytest.approx(result.notes["m1_gm_id"] * 20e-6)
    assert runs.gm_agrees(run.values["tt_gm_ngspice"], run.values["tt_gm_sizing"])


# ------------------------------------------------------------------ leakage
def test_leakage_sign_on_a_resistor_to_the_supply(tmp_path, design):
    # 1 GOhm from 3.3 V to IN at 1.65 V pushes +1.65 nA into IN through the sense source
    deck = "\n".join(["* leakage stand-in", "vdd vdd 0 3.3", f"vcm vcm 0 {design.vcm:g}", "vin in vcm dc 0",
                      "vleak leak_in in dc 0", "rleak leak_in vdd 1e9",
                      ".control", "op", "let leak = i(vleak)", "print leak", ".endc", ".end", ""])
    leak, = runs.need(runs.simulate(deck, tmp_path), "leak")
    assert leak == pytest.approx((3.3 - design.vcm) / 1e9, rel=1e-6)


# ------------------------------------------------------------------ offset
def test_offset_against_a_hand_calculation(design):
    # source 1 % high in one sample, sink 1 % high in the other: +-150 pA at IN
    found = {"sink0": 3e-6, "source0": 3.03e-6, "sink1": 3.03e-6, "source1": 3e-6}
    figures = runs.offset_figures(found, design, 2)
    assert figures["offsets_a"] == pytest.approx([150e-12, -150e-12])
    assert figures["mean_a"] == pytest.approx(0.0, abs=1e-18)
    assert figures["three_sigma_a"] == pytest.approx(3 * 150e-12 * math.sqrt(2))


@pytest.mark.parametrize("found, greatest", [
    ({"sink0": 3e-6, "source0": 3.06e-6, "sink1": 3.03e-6, "source1": 3e-6}, 300e-12),
    ({"sink0": 3.03e-6, "source0": 3e-6, "sink1": 3e-6, "source1": 3.06e-6}, 300e-12),
    ({"sink0": 3.06e-6, "source0": 3e-6, "sink1": 3e-6, "source1": 3.03e-6}, -300e-12),
])
def test_greatest_offset_in_both_orders(found, greatest, design):
    assert runs.offset_figures(found, design, 2)["greatest_a"] == pytest.approx(greatest)


def test_missing_sample_fails(design):
    with pytest.raises(runs.RunError, match="printed no source1"):
        runs.offset_figures({"sink0": 3e-6, "source0": 3e-6, "sink1": 3e-6}, design, 2)


def test_mim_scale_follows_the_corner_and_an_unknown_one_fails():
    assert spice.mim_scale(runs.CORNERS["fast"]) == pytest.approx(1.78 / 2.0)
    assert spice.mim_scale(runs.CORNERS["slow"]) == pytest.approx(2.23 / 2.0)
    assert spice.mim_scale(runs.CORNERS["tt"]) == 1.0
    with pytest.raises(spice.RunError, match="no MiM scale"):
        spice.mim_scale(spice.Corner("odd", "tt", 3.3, 27, "unknown"))
