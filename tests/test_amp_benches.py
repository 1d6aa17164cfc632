# ----------------------------------------------------------------------------
# test_amp_benches.py : openloop and psrr decks on ideal amplifiers
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from test_benches import BenchError, VDD, deck, measure, no_figure, replace_line

VINT  = 1.65
SWING = 0.5
GM    = 300e-6
ROUT  = 10e6
GDD   = 3e-6

IDEAL = {"gm": GM, "rout": ROUT, "gdd": GDD, "slope": 0, "vth": 0.8, "riref": 1e6, "cout": 1e-18}


def amp(**changes):
    return {**IDEAL, **changes}


def db(value):
    return 20 * math.log10(value)


# ------------------------------------------------------------------ openloop
def test_openloop_gain_of_the_ideal_transconductor(tmp_path):
    found = measure(deck(tmp_path, "openloop", "amp", **amp()), "gain_db")
    assert found["gain_db"] == pytest.approx(db(GM * ROUT), abs=0.1)
    assert found["gm_us"] == pytest.approx(GM * 1e6, rel=1e-3)
    assert found["rout_mohm"] == pytest.approx(ROUT * 1e-6, rel=1e-3)
    assert found["g_mid_v"] == pytest.approx(0.8 + (20e-6 + GDD * VDD - VINT / ROUT) / GM, abs=1e-3)
    assert found["iref_v"] == pytest.approx(1.0, abs=1e-6)
    assert found["idd_ua"] == pytest.approx(20 + GDD * VDD * 1e6 + (VDD - VINT), abs=1e-3)
    assert found["out_error_mv"] < 1


@pytest.mark.parametrize("slope, where", [
    (5e-8,  VINT + SWING),
    (-5e-8, VINT - SWING),
])
def test_openloop_picks_the_least_gain(tmp_path, slope, where):
    # the conductance at OUT is 1/ROUT + 2 slope (OUT - VINT), greatest at one end of the window
    found = measure(deck(tmp_path, "openloop", "amp", **amp(slope=slope)), "gain_db")
    least = db(GM / (1 / ROUT + 2 * abs(slope) * SWING))
    assert found["gain_db"] == pytest.approx(least, abs=0.1)
    assert found["out_least_v"] == pytest.approx(where, abs=1e-6)
    assert found["gain_mid_db"] == pytest.approx(db(GM * ROUT), abs=0.1)


@pytest.mark.parametrize("rout, printed", [
    (10.0 ** (19.8 / 20) / GM, False),
    (10.0 ** (20.2 / 20) / GM, True),
])
def test_openloop_gain_floor(tmp_path, rout, printed):
    path = deck(tmp_path, "openloop", "amp", **amp(rout=rout))
    if printed:
        assert measure(path, "gain_db")["gain_db"] == pytest.approx(20.2, abs=0.1)
    else:
        with pytest.raises(BenchError):
            measure(path, "gain_db")


# G needs 0.1 V above vth; IREF sits at riref times 1 uA
@pytest.mark.parametrize("changes, printed", [
    ({"vth": VDD - 0.05},  False),
    ({"vth": VDD - 0.15},  True),
    ({"vth": -0.15},       False),
    ({"vth": -0.05},       True),
    ({"riref": 0.09e6},    False),
    ({"riref": 0.11e6},    True),
    ({"riref": 3.21e6},    False),
    ({"riref": 3.19e6},    True),
    ({"gm": -GM, "vth": 1.0}, False),
])
@pytest.mark.parametrize("bench, name", [("openloop", "gain_db"), ("psrr", "psrr_db")])
def test_limits_of_a_working_cell(tmp_path, bench, name, changes, printed):
    path = deck(tmp_path, bench, "amp", **amp(**changes))
    if printed:
        assert name in measure(path, name)
    else:
        no_figure(path, name)


# ------------------------------------------------------------------ psrr
@pytest.mark.parametrize("gdd", [3e-6, 0.3e-6, 9.5e-6])
def test_psrr_of_the_ideal_transconductor(tmp_path, gdd):
    found = measure(deck(tmp_path, "psrr", "amp", **amp(gdd=gdd)), "psrr_db")
    assert found["psrr_db"] == pytest.approx(db(GM / gdd), abs=0.1)
    assert found["gain_g_db"] == pytest.approx(db(GM * ROUT), abs=0.1)
    assert found["gain_vdd_db"] == pytest.approx(db(gdd * ROUT), abs=0.1)


def test_psrr_is_taken_at_10_khz(tmp_path):
    # the OUT pole at 10 kHz takes 3 dB from both gains and leaves their ratio
    cout = 1 / (2 * math.pi * ROUT * 10e3)
    found = measure(deck(tmp_path, "psrr", "amp", **amp(cout=cout)), "psrr_db")
    assert found["gain_g_db"] == pytest.approx(db(GM * ROUT) - 3.01, abs=0.1)
    assert found["psrr_db"] == pytest.approx(db(GM / GDD), abs=0.1)


def test_psrr_without_supply_coupling_gives_no_figure(tmp_path):
    no_figure(deck(tmp_path, "psrr", "amp", **amp(gdd=0)), "psrr_db")


# ------------------------------------------------------------------ broken cells and decks
NAMES = {"openloop": "gain_db", "psrr": "psrr_db"}


@pytest.mark.parametrize("fake", [None, "amp_open_out", "amp_out_rail", "amp_iref_open", "amp_garbled"])
@pytest.mark.parametrize("bench", ["openloop", "psrr"])
def test_broken_amplifier_gives_no_figure(tmp_path, bench, fake):
    no_figure(deck(tmp_path, bench, fake), NAMES[bench])


@pytest.mark.parametrize("line, replacement", [
    ("Eservo ", None),
    ("Vtarget ", None),
    ("Iref ", None),
    ("Lservo ", "Lservo SERVO G m=1\n"),
    ("Vdrive ", "Vdrive DRIVE\n"),
    ("xdut ", "xdut IREF G OUT PDAC NDAC VDDA gc_integrator_amp\n"),
])
@pytest.mark.parametrize("bench", ["openloop", "psrr"])
def test_missing_or_garbled_deck_line_fails(tmp_path, bench, line, replacement):
    path = deck(tmp_path, bench, "amp", **IDEAL)
    no_figure(replace_line(path, line, replacement), NAMES[bench])


# ------------------------------------------------------------------ deck writer
ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "primitives.toml"


@pytest.mark.parametrize("bench", ["openloop", "psrr"])
def test_committed_deck_is_the_written_one(tmp_path, bench):
    from gamutcells import schematic

    written = schematic.bench_deck(ROOT / "xschem" / f"tb_{bench}.sch", tmp_path / f"{bench}.sp", CASES)
    text = written.read_text()
    assert ".csparam" not in text
    assert text.splitlines()[1:] == (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]


def test_bench_of_a_primitive_cell_no_case_builds_still_fails(tmp_path):
    from gamutcells import schematic

    # the amplifier's symbol names its cell by itself, so the stand-in is a primitive symbol
    sch = tmp_path / "tb_openloop.sch"
    text = (ROOT / "xschem" / "tb_openloop.sch").read_text()
    assert "C {gc_integrator_amp.sym}" in text and "cell=gc_integrator_amp}" in text
    text = text.replace("C {gc_integrator_amp.sym}", "C {gc_pair.sym}")
    sch.write_text(text.replace("cell=gc_integrator_amp}", "cell=gc_pair_zz}"))
    with pytest.raises(schematic.SchematicError, match="gc_pair_zz, which no case"):
        schematic.bench_deck(sch, tmp_path / "openloop.sp", CASES)
