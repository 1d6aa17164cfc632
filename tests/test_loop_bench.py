# ----------------------------------------------------------------------------
# test_loop_bench.py : loop deck on ideal integrators
# ----------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from test_benches import BenchError, deck, figures, measure, no_figure, replace_line

ROOT    = Path(__file__).resolve().parent.parent
PERIOD  = 976.5625e-9
C1      = 1e-12
CSENSOR = 20e-12
FLOOR   = 2e-5
VINT    = 1.65
HELD    = 15e-9 * 16 * PERIOD / C1

IDEAL = {"gain": 1e6, "c1": C1, "rleak": 1e18, "shift": 0}


def integrator(**changes):
    return {**IDEAL, **changes}


def refused(path, reason):
    """No dc_gain, with the bench's own message for the reason."""
    with pytest.raises(BenchError) as caught:
        measure(path, "dc_gain")
    assert "dc_gain" not in figures(caught.value.log)
    assert f"loop bench: {reason}" in caught.value.log


# ------------------------------------------------------------------ leak
# Printed 1024.368 and 128.506 against 1024.500 and 128.5007, and loss_pct
# 0.0513 and 0.3919 against 0.0488 and 0.3896.
@pytest.mark.parametrize("rleak", [1e9, 125e6])
def test_leak_of_a_resistor_across_c1(tmp_path, rleak):
    found = measure(deck(tmp_path, "loop", "integrator", **integrator(rleak=rleak)), "dc_gain")
    decay = PERIOD / (rleak * C1)
    assert found["dc_gain"] == pytest.approx(1 / (1 - math.exp(-decay)), rel=1e-3)
    assert found["c1_pf"] == pytest.approx(C1 * 1e12, rel=1e-4)

    # R carries part of each period's input past C1 before the sample
    assert found["loss_pct"] == pytest.approx(100 * (1 - (1 - math.exp(-decay)) / decay), abs=0.02)
    assert abs(found["in_step_mv"]) < 0.01


# ------------------------------------------------------------------ finite gain
# IN takes Q / (Cs + (A + 1) C1) with OUT at -A times that, so C1 holds (A + 1) C1 / ((A + 1) C1 + Cs) of Q.
# Printed loss_pct 3.8386 and 0.9894, in_step_mv -2.0019 and -0.5026.
@pytest.mark.parametrize("gain", [500, 2000])
def test_finite_gain(tmp_path, gain):
    found = measure(deck(tmp_path, "loop", "integrator", **integrator(gain=gain)), "dc_gain")
    assert found["loss_pct"] == pytest.approx(100 * CSENSOR / ((gain + 1) * C1 + CSENSOR), rel=0.02)
    assert found["in_step_mv"] == pytest.approx(-1000 / gain, rel=0.02)
    assert found["dc_gain"] == pytest.approx(1 / FLOOR, rel=1e-6)


# ------------------------------------------------------------------ swing
# OUT sits at VINT in run 0 and HELD below it at the end of run 1's input.
@pytest.mark.parametrize("shift, printed", [
    (0.52,  False),
    (0.48,  True),
    (-0.29, False),
    (-0.25, True),
])
def test_out_swing_in_both_directions(tmp_path, shift, printed):
    path = deck(tmp_path, "loop", "integrator", **integrator(shift=shift))
    if not printed:
        refused(path, "OUT leaves VINT +- swing")
        return
    found = measure(path, "dc_gain")
    assert found["out_high_v"] == pytest.approx(VINT + shift, abs=1e-3)
    assert found["out_low_v"] == pytest.approx(VINT - HELD + shift, abs=1e-3)
    assert found["dc_gain"] == pytest.approx(1 / FLOOR, rel=1e-6)


# ------------------------------------------------------------------ broken cells
@pytest.mark.parametrize("fake, changes, reason", [
    ("integrator_grows", {},            "the held state grows"),
    ("integrator",       {"gain": 0},   "the input left less than half its charge on C1"),
])
def test_cell_that_holds_no_decaying_state_gives_no_figure(tmp_path, fake, changes, reason):
    refused(deck(tmp_path, "loop", fake, **integrator(**changes)), reason)


# ------------------------------------------------------------------ broken decks
@pytest.mark.parametrize("line, replacement", [
    ("Bin ",           None),
    ("Xc1ref ",        None),
    (".param period=", ".param period= window=9.765625n lead=2n clrs=2 ons=16 offs=24 iin=20n\n"),
])
def test_missing_or_garbled_deck_line_fails(tmp_path, line, replacement):
    path = deck(tmp_path, "loop", "integrator", **IDEAL)
    no_figure(replace_line(path, line, replacement), "dc_gain")


# ------------------------------------------------------------------ reference MiM
def test_reference_mim_is_c1_as_sized():
    from gamutcells.blocks.integrator import design, devices, sizing

    lines = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    reference = [text for text in lines if text.startswith("Xc1ref")]
    assert len(reference) == 1
    drawn = dict(re.findall(r"(\w+)=(\S+)", reference[0]))

    keys = sizing.size(design.load(), devices.load(), design.limits()).parts["c1aux"].keys
    assert float(drawn["W"]) == pytest.approx(keys["unit_w"], abs=1e-9)
    assert float(drawn["L"]) == pytest.approx(keys["unit_l"], abs=1e-9)
    assert int(drawn["m"]) == keys["units"][0]
