# ----------------------------------------------------------------------------
# test_powerup_bench.py : power-up and filter rest decks on ideal DACs
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from test_benches import FAKES, VDD, deck, measure, no_figure, replace_line

RAMP    = 10e-6
CLEAR   = 31.25e-6
BAND    = 1.0
RLINE   = 100e3
CFILTER = 1e-12
LINE    = 3e-6 * RLINE

IDEAL = {
    "rline": RLINE, "cfilter": CFILTER, "gsource": 2e-7, "gsink": 2e-7, "goff": 1e-15,
    "cinject_source": 0, "cinject_sink": 0, "leak_source": 0, "leak_sink": 0,
    "gain_source": 1, "gain_sink": 1,
}


def dac(**changes):
    return {**IDEAL, **changes}


def bench(tmp_path, name, fake="dac", **params):
    """The deck with the ideal bias and the DAC stand-in after the title."""
    path = deck(tmp_path, name, "dac_bias", **params)
    if fake:
        title, *rest = path.read_text().splitlines(keepends=True)
        path.write_text(title + (FAKES / f"{fake}.sp").read_text() + "".join(rest))
    return path


# ------------------------------------------------------------------ hand figures
def tau_of(conductance, cfilter=CFILTER):
    # the line's own resistance is in series with the switch while the filter charges
    return cfilter * (1 / conductance + RLINE)


def conductance_of(tau, cfilter=CFILTER):
    return 1 / (tau / cfilter - RLINE)


def lag_at_ramp_end(tau):
    """Shortfall of a filter that follows a line ramped from 0 over RAMP, as a share of the line."""
    return tau / RAMP * (1 - math.exp(-RAMP / tau))


def settle_us(tau):
    lag = lag_at_ramp_end(tau)
    return tau * math.log(100 * lag / BAND) * 1e6 if 100 * lag > BAND else 0.0


def clear_error_pct(tau):
    return -100 * lag_at_ramp_end(tau) * math.exp(-CLEAR / tau)


def limit_tau():
    """The filter time constant that settles into the band just as CLR falls."""
    low, high = 1e-6, 50e-6
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if settle_us(middle) < CLEAR * 1e6 else (low, middle)
    return low


def step_pct(cinject, sign):
    # CLR falls by VDD onto the isolated filter node
    return sign * 100 * VDD * cinject / (CFILTER + cinject) / LINE


def cinject_of(share_pct):
    share = abs(share_pct) * LINE / (100 * VDD)
    return CFILTER * share / (1 - share)


# ------------------------------------------------------------------ power-up
@pytest.mark.parametrize("tau_source, tau_sink", [
    (5e-6, 3e-6),
    (3e-6, 5e-6),
    (2e-6, 6e-6),
])
def test_settle_time_of_rc_lines(tmp_path, tau_source, tau_sink):
    params = dac(gsource=conductance_of(tau_source), gsink=conductance_of(tau_sink))
    found = measure(bench(tmp_path, "powerup", **params), "idac_settle_us")
    assert found["source_final_ua"] == pytest.approx(3.0, rel=1e-6)
    assert found["sink_final_ua"] == pytest.approx(3.0, rel=1e-6)
    assert found["source_settle_us"] == pytest.approx(settle_us(tau_source), rel=0.05)
    assert found["sink_settle_us"] == pytest.approx(settle_us(tau_sink), rel=0.05)
    assert found["idac_settle_us"] == pytest.approx(max(settle_us(tau_source), settle_us(tau_sink)), rel=0.05)

    assert found["source_clr_error_pct"] == pytest.approx(clear_error_pct(tau_source), abs=2e-3)
    assert found["sink_clr_error_pct"] == pytest.approx(clear_error_pct(tau_sink), abs=2e-3)
    worst = max(abs(clear_error_pct(tau_source)), abs(clear_error_pct(tau_sink)))
    assert found["idac_clr_error_pct"] == pytest.approx(worst, abs=2e-3)
    assert found["idac_step_pct"] < 1e-3

    # gmin is back at 1 pS in the transient and drains each held node by about 2e-3 % in 20 us
    assert found["idac_error_pct"] == pytest.approx(worst, abs=5e-3)


def test_line_settled_within_the_ramp_reads_zero(tmp_path):
    params = dac(cfilter=0.1e-12, gsource=1e-5, gsink=1e-5)
    assert 100 * lag_at_ramp_end(tau_of(1e-5, 0.1e-12)) < 0.5
    found = measure(bench(tmp_path, "powerup", **params), "idac_settle_us")
    assert found["idac_settle_us"] == 0

    # gmin at 1 pS in the transient drains the 0.1 pF held nodes by about 0.02 % in 20 us
    assert found["idac_error_pct"] < 0.05


@pytest.mark.parametrize("line", ["source", "sink"])
@pytest.mark.parametrize("scale, settles", [(0.97, True), (1.03, False)])
def test_line_still_outside_the_band_when_clr_falls(tmp_path, line, scale, settles):
    slow = conductance_of(scale * limit_tau())
    found = measure(bench(tmp_path, "powerup", **dac(**{f"g{line}": slow})), "idac_error_pct")
    if settles:
        assert found["idac_settle_us"] == pytest.approx(settle_us(scale * limit_tau()), rel=0.05)
        assert 0.8 < found["idac_clr_error_pct"] < BAND
    else:
        assert "idac_settle_us" not in found
        assert BAND < found["idac_clr_error_pct"] < 1.2


@pytest.mark.parametrize("source_pct, sink_pct", [
    (0.8, -0.5),
    (0.3, -0.9),
])
def test_step_at_clr_release(tmp_path, source_pct, sink_pct):
    params = dac(cinject_source=cinject_of(source_pct), cinject_sink=cinject_of(sink_pct))
    found = measure(bench(tmp_path, "powerup", **params), "idac_step_pct")
    assert found["source_step_pct"] == pytest.approx(step_pct(cinject_of(source_pct), 1), rel=0.01)
    assert found["sink_step_pct"] == pytest.approx(step_pct(cinject_of(sink_pct), -1), rel=0.01)
    assert found["source_step_pct"] == pytest.approx(source_pct, rel=0.01)
    assert found["sink_step_pct"] == pytest.approx(sink_pct, rel=0.01)
    assert found["idac_step_pct"] == pytest.approx(max(abs(source_pct), abs(sink_pct)), rel=0.01)

    # the filter holds its stepped charge to the end of the run
    for line in ("source", "sink"):
        held = abs(found[f"{line}_clr_error_pct"] + found[f"{line}_step_pct"])
        assert found[f"{line}_end_error_pct"] == pytest.approx(held, abs=0.01)
    worst = max(abs(found[f"{line}_clr_error_pct"] + found[f"{line}_step_pct"]) for line in ("source", "sink"))
    assert found["idac_error_pct"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("line", ["source", "sink"])
@pytest.mark.parametrize("gain, printed", [
    (0.49, False),
    (0.51, True),
    (1.99, True),
    (2.01, False),
])
def test_final_current_limits(tmp_path, line, gain, printed):
    path = bench(tmp_path, "powerup", **dac(**{f"gain_{line}": gain}))
    if printed:
        found = measure(path, "idac_error_pct")
        assert found[f"{line}_final_ua"] == pytest.approx(3 * gain, rel=1e-5)
    else:
        no_figure(path, "idac_error_pct")


def test_final_point_without_low_gmin_gives_no_figure(tmp_path):
    # at 1 pS the junction on each filter node outweighs the off switch and drains it
    path = bench(tmp_path, "powerup", **IDEAL)
    text = path.read_text()
    assert text.count("option gmin=1e-21\n") == 1
    path.write_text(text.replace("option gmin=1e-21\n", ""))
    no_figure(path, "idac_error_pct")


# ------------------------------------------------------------------ filter rest
@pytest.mark.parametrize("leak_source, leak_sink", [
    (2e-18, -1e-18),
    (-0.5e-18, 3e-18),
    (0, 0),
])
def test_filter_rest_offsets(tmp_path, leak_source, leak_sink):
    params = dac(leak_source=leak_source, leak_sink=leak_sink)
    found = measure(bench(tmp_path, "filter_rest", **params), "rest_error_pct")
    goff = IDEAL["goff"]
    source_mv = -leak_source / goff * 1e3
    sink_mv = -leak_sink / goff * 1e3
    assert found["source_line"] == pytest.approx(LINE, rel=1e-6)
    assert found["sink_line"] == pytest.approx(LINE, rel=1e-6)
    assert found["source_offset_mv"] == pytest.approx(source_mv, abs=1e-3)
    assert found["sink_offset_mv"] == pytest.approx(sink_mv, abs=1e-3)

    # a PMOS gate below its line raises the source, an NMOS gate below its line lowers the sink
    assert found["source_rest_error_pct"] == pytest.approx(-source_mv / (LINE * 1e3) * 100, abs=1e-3)
    assert found["sink_rest_error_pct"] == pytest.approx(sink_mv / (LINE * 1e3) * 100, abs=1e-3)
    assert found["filter_offset_mv"] == pytest.approx(max(abs(source_mv), abs(sink_mv)), abs=1e-3)
    worst = max(abs(source_mv), abs(sink_mv)) / (LINE * 1e3) * 100
    assert found["rest_error_pct"] == pytest.approx(worst, abs=1e-3)


def test_filter_rest_needs_low_gmin(tmp_path):
    path = bench(tmp_path, "filter_rest", **IDEAL)
    text = path.read_text()
    assert text.count("option gmin=1e-21\n") == 1
    path.write_text(text.replace("option gmin=1e-21\n", ""))
    found = measure(path, "filter_offset_mv")
    assert found["filter_offset_mv"] > 100


@pytest.mark.parametrize("gain, printed", [(0.49, False), (0.51, True), (1.99, True), (2.01, False)])
def test_filter_rest_reference_limits(tmp_path, gain, printed):
    path = bench(tmp_path, "filter_rest", **dac(gain_sink=gain))
    if printed:
        assert measure(path, "rest_error_pct")["sink_ref_ua"] == pytest.approx(3 * gain, rel=1e-6)
    else:
        no_figure(path, "rest_error_pct")


# ------------------------------------------------------------------ broken cells and decks
NAMES = {"powerup": "idac_error_pct", "filter_rest": "rest_error_pct"}


@pytest.mark.parametrize("fake", [None, "dac_open_sink", "dac_garbled"])
@pytest.mark.parametrize("name", ["powerup", "filter_rest"])
def test_broken_dac_gives_no_figure(tmp_path, name, fake):
    no_figure(bench(tmp_path, name, fake, **IDEAL), NAMES[name])


def test_filter_rest_without_the_filter_nodes_fails(tmp_path):
    no_figure(bench(tmp_path, "filter_rest", "dac_unlabelled", **IDEAL), "rest_error_pct")


def test_powerup_does_not_probe_the_filter_nodes(tmp_path):
    found = measure(bench(tmp_path, "powerup", "dac_unlabelled", **IDEAL), "idac_error_pct")
    assert found["idac_settle_us"] == pytest.approx(settle_us(tau_of(IDEAL["gsource"])), rel=0.05)


@pytest.mark.parametrize("line, replacement", [
    ("Vramp ", None),
    ("Vdump ", None),
    ("Iref ", None),
    ("Vclrb ", None),
    ("Vdd ", "Vdd VDD GND dc\n"),
    ("xamp ", "xamp IREF OUT OUT PDAC NDAC VDDA gc_integrator_amp\n"),
    ("xdut ", "xdut PDAC NDAC VDDA GND CLR CLRB GND VDDA RAMP VDUMP VCM VCM VDDA gc_integrator_dac\n"),
])
@pytest.mark.parametrize("name", ["powerup", "filter_rest"])
def test_missing_or_garbled_deck_line_fails(tmp_path, name, line, replacement):
    path = bench(tmp_path, name, **IDEAL)
    no_figure(replace_line(path, line, replacement), NAMES[name])


# ngspice takes the truncated ramp as VDD at 0 V, which the ideal DAC does not notice
@pytest.mark.parametrize("line, replacement", [
    ("Vdd ", "Vdd VDD GND dc {vdd} pwl(0 0 10u\n"),
    ("Vclr ", "Vclr CLR GND dc 0 pwl(0 0 10u {vdd})\n"),
    ("Vclrb ", "Vclrb CLRB GND dc {vdd} pwl(0 0 41.25u 0)\n"),
])
def test_powerup_stimulus_off_its_ramps_gives_no_figure(tmp_path, line, replacement):
    path = bench(tmp_path, "powerup", **IDEAL)
    no_figure(replace_line(path, line, replacement), "idac_error_pct")


# ------------------------------------------------------------------ deck writer
ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "primitives.toml"


@pytest.mark.parametrize("name", ["powerup", "filter_rest"])
def test_committed_deck_is_the_written_one(tmp_path, name):
    from gamutcells import schematic

    written = schematic.bench_deck(ROOT / "xschem" / f"tb_{name}.sch", tmp_path / f"{name}.sp", CASES)
    assert written.read_text().splitlines()[1:] == (ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]


def test_dac_symbol_pins_follow_the_contract(tmp_path):
    pins = ["PDAC", "NDAC", "D", "DB", "CLR", "CLRB", "RSTE", "RSTEB", "RAMP", "VDUMP", "VCM", "C2P", "VDD", "VSS"]
    deck_line = next(line for line in (ROOT / "benches" / "powerup.sp").read_text().splitlines()
                     if line.startswith("xdut "))
    nets = deck_line.split()[1:-1]
    assert len(nets) == len(pins)
    wanted = {"PDAC": "PDAC", "NDAC": "NDAC", "D": "VDDA", "DB": "GND", "CLR": "CLR", "CLRB": "CLRB",
              "RSTE": "GND", "RSTEB": "VDDA", "RAMP": "RAMP", "VDUMP": "VDUMP", "VCM": "VCM", "C2P": "VCM",
              "VDD": "VDDA", "VSS": "GND"}
    assert dict(zip(pins, nets)) == wanted
