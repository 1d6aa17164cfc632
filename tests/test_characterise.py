# ----------------------------------------------------------------------------
# test_characterise.py : ratio decks on ideal stand-in cells
# ----------------------------------------------------------------------------
import pytest

from gamutcells import characterise
from gamutcells.primitives import mim, mirror


def fake_mirror(cell, gains):
    """Each output copies the input current times its gain, in the mirror's own sense."""
    outputs = " ".join(f"OUT{index + 1}" for index in range(len(gains)))
    lines = [f".subckt {cell} IN {outputs} VB RAIL BODY", "Vsense IN sense 0", "Rin sense RAIL 100k"]
    lines += [f"F{index + 1} OUT{index + 1} RAIL Vsense {gain}" for index, gain in enumerate(gains)]
    lines += ["Rbias VB RAIL 1meg", ".ends"]
    return "\n".join(lines)


def mirror_case(type="n", units=2, outputs=(2, 2), wide_swing=True):
    return mirror.Case(name="t", type=type, unit_w=2.0, unit_l=2.0, cascode_w=2.0, cascode_l=2.0,
                       input_units=units, output_units=list(outputs), wide_swing=wide_swing).check()


def run_mirror(tmp_path, case, gains):
    ports = ["IN", *(f"OUT{index + 1}" for index in range(len(gains))), "VB", "RAIL", "BODY"]
    deck = characterise.mirror_deck(case, ports, fake_mirror(case.cell, gains))
    return characterise.errors_of(characterise.simulate(deck, tmp_path), len(gains))


@pytest.mark.parametrize("type", ["n", "p"])
@pytest.mark.parametrize("outputs, gains, expected", [
    ((2, 2), (1.0, 1.0), (0.0, 0.0)),
    ((2, 6), (1.01, 3.0), (1.0, 0.0)),
    ((4,), (1.98,), (-1.0,)),
])
def test_mirror_errors_against_the_drawn_ratio(tmp_path, type, outputs, gains, expected):
    errors = run_mirror(tmp_path, mirror_case(type, 2, outputs), gains)
    assert errors == pytest.approx(list(expected), abs=1e-6)


def test_mirror_without_wide_swing_biases_vb(tmp_path):
    errors = run_mirror(tmp_path, mirror_case("n", 1, (3, 1), wide_swing=False), (3.0, 1.0))
    assert errors == pytest.approx([0.0, 0.0], abs=1e-6)


@pytest.mark.parametrize("errors, expected", [
    ([0.5, -0.8], -0.8),
    ([-0.8, 0.5], -0.8),
    ([0.3, 0.2, 0.1], 0.3),
    ([0.1, 0.2, 0.3], 0.3),
])
def test_worst_keeps_the_sign_of_the_largest(errors, expected):
    assert characterise.worst(errors) == expected


def test_no_error_fails():
    with pytest.raises(characterise.CharacteriseError, match="no error"):
        characterise.worst([])


def test_missing_branch_fails():
    with pytest.raises(characterise.CharacteriseError, match="printed no error2"):
        characterise.errors_of({"error1": 0.1}, 2)


def test_ports_that_miss_a_branch_fail():
    with pytest.raises(characterise.CharacteriseError, match="for 2 output branches"):
        characterise.mirror_deck(mirror_case(), ["IN", "OUT1", "VB", "RAIL", "BODY"], "")


def test_garbled_deck_fails(tmp_path):
    deck = characterise.mirror_deck(mirror_case(), ["IN", "OUT1", "OUT2", "VB", "RAIL", "BODY"],
                                    fake_mirror("gc_mirror_t", (1.0, 1.0)))
    with pytest.raises(characterise.RunError, match="ngspice failed"):
        characterise.simulate(deck.replace("Vdd VDD 0", "Vdd VDD"), tmp_path)


def test_missing_subckt_fails():
    with pytest.raises(characterise.CharacteriseError, match="no .subckt gc_mim_x"):
        characterise.ports_of(".subckt gc_mim_y A B\n.ends\n", "gc_mim_x")


@pytest.mark.parametrize("c1, c2, expected", [
    (100e-15, 400e-15, 0.0),
    (100e-15, 404e-15, 1.0),
    (100e-15, 396e-15, -1.0),
])
def test_mim_error_against_the_drawn_ratio(tmp_path, c1, c2, expected):
    case = mim.Case(name="t", unit_w=4.81, unit_l=4.81, units=[2, 8]).check()
    fake = "\n".join([f".subckt {case.cell} TOP1 BOT1 TOP2 BOT2 BODY", f"C1 TOP1 BOT1 {c1}", f"C2 TOP2 BOT2 {c2}",
                      f"Cb BOT1 BODY {c1 / 10}", ".ends"])
    deck = characterise.mim_deck(case, ["TOP1", "BOT1", "TOP2", "BOT2", "BODY"], fake)
    found = characterise.simulate(deck, tmp_path)
    assert found["c1_ff"] == pytest.approx(c1 * 1e15, rel=1e-6)
    assert characterise.errors_of(found, 1) == pytest.approx([expected], abs=1e-6)
