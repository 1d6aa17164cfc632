# ----------------------------------------------------------------------------
# test_dac_benches.py : scaling and noise decks on an ideal DAC
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from test_benches import deck, measure, no_figure, replace_line

PERIOD      = 1 / 1.024e6
INTEGRATION = PERIOD * 0.99
IDAC        = 3e-6
C2          = 100e-15
C3          = 99 * C2
CP          = 50e-15
BOLTZMANN   = 1.380649e-23
KELVIN      = 300.15
BAND        = (10.0, 4000.0)

IDEAL = {"source_gain": 1.0, "sink_gain": 1.0, "c2": C2, "c3": C3, "cp": CP, "ioffset": 0,
         "source_noise_r": 1e5, "sink_noise_r": 1e5, "reference_noise_r": 1e5, "reference_gm": 3e-6,
         "switch_g": 1e-13, "filter_c": 5e-12, "filter_gm": 0, "out_g": 1e-15}


def dac(**changes):
    return {**IDEAL, **changes}


def alpha_of(c2=C2, c3=C3, cp=CP):
    return (c2 + c3 + cp) / c2


# ------------------------------------------------------------------ scaling
@pytest.mark.parametrize("cp", [CP, 0.0, 400e-15])
def test_scaling_alpha_of_the_ideal_dac(tmp_path, cp):
    found = measure(deck(tmp_path, "scaling", "dac_scaling", **dac(cp=cp)), "alpha")
    assert found["alpha"] == pytest.approx(alpha_of(cp=cp), rel=1e-3)
    assert found["integration_ns"] == pytest.approx(INTEGRATION * 1e9, rel=1e-6)
    assert found["q_high_fc"] == pytest.approx(IDAC * INTEGRATION / alpha_of(cp=cp) * 1e15, rel=1e-3)
    assert found["q_low_fc"] == pytest.approx(-IDAC * INTEGRATION / alpha_of(cp=cp) * 1e15, rel=1e-3)
    assert found["idac_ua"] == pytest.approx(3.0, rel=1e-4)
    assert abs(found["offset_fc"]) < 1e-3


@pytest.mark.parametrize("source_gain, sink_gain", [(1.1, 0.9), (0.9, 1.1), (1.05, 1.0)])
def test_scaling_unequal_bit_states(tmp_path, source_gain, sink_gain):
    # IDAC is the mean of both lines, so alpha holds and the difference is offset
    found = measure(deck(tmp_path, "scaling", "dac_scaling", **dac(source_gain=source_gain, sink_gain=sink_gain)),
                    "alpha")
    alpha = alpha_of()
    assert found["alpha"] == pytest.approx(alpha, rel=1e-3)
    assert found["isource_ua"] == pytest.approx(3 * source_gain, rel=1e-4)
    assert found["isink_ua"] == pytest.approx(3 * sink_gain, rel=1e-4)
    assert found["q_high_fc"] == pytest.approx(IDAC * source_gain * INTEGRATION / alpha * 1e15, rel=1e-3)
    assert found["q_low_fc"] == pytest.approx(-IDAC * sink_gain * INTEGRATION / alpha * 1e15, rel=1e-3)
    offset = IDAC * (source_gain - sink_gain) * INTEGRATION / (2 * alpha)
    assert found["offset_fc"] == pytest.approx(offset * 1e15, abs=2e-3)


@pytest.mark.parametrize("ioffset", [1e-9, -2.5e-9])
def test_scaling_offset_charge(tmp_path, ioffset):
    # a steady current into IN is counted only while RST is off
    found = measure(deck(tmp_path, "scaling", "dac_scaling", **dac(ioffset=ioffset)), "alpha")
    assert found["offset_fc"] == pytest.approx(ioffset * INTEGRATION * 1e15, rel=1e-3)
    assert found["offset_na"] == pytest.approx(ioffset * INTEGRATION / PERIOD * 1e9, rel=1e-3)
    assert found["alpha"] == pytest.approx(alpha_of(), rel=1e-3)


def ramp_capacitance(swing):
    # RAMP runs from the end of one RSTE to the start of the next
    return IDAC * (PERIOD - 7.765625e-9) / swing


# IDAC within 20 %, RAMP 0.1 V inside the rails, and each state's charge of its own sign
@pytest.mark.parametrize("changes, printed", [
    ({"source_gain": 0.79}, False),
    ({"source_gain": 0.81}, True),
    ({"sink_gain": 1.21},   False),
    ({"sink_gain": 1.19},   True),
    ({"c3": ramp_capacitance(1.60) - C2 - CP}, False),
    ({"c3": ramp_capacitance(1.50) - C2 - CP}, True),
    ({"ioffset": 31e-9},  False),
    ({"ioffset": 29e-9},  True),
    ({"ioffset": -31e-9}, False),
    ({"ioffset": -29e-9}, True),
])
def test_scaling_limits_of_a_working_dac(tmp_path, changes, printed):
    path = deck(tmp_path, "scaling", "dac_scaling", **dac(**changes))
    if printed:
        assert "alpha" in measure(path, "alpha")
    else:
        no_figure(path, "alpha")


# ------------------------------------------------------------------ noise
def band_integral(density, low=BAND[0], high=BAND[1], points=200000):
    """Trapezoid over a logarithmic grid."""
    step = math.log(high / low) / points
    total, previous = 0.0, None
    for index in range(points + 1):
        frequency = low * math.exp(index * step)
        value = density(frequency) * frequency
        if previous is not None:
            total += (value + previous) / 2 * step
        previous = value
    return total


def expected_reduction(alpha, line_r, reference_r, switch_g=0.0, filter_c=5e-12, filter_gm=0.0):
    """Reference at IDAC/alpha against the DAC's current into RAMP over alpha."""
    thermal = 4 * BOLTZMANN * KELVIN

    def into_ramp(frequency):
        omega = 2 * math.pi * frequency
        filter_node = switch_g ** 2 + (omega * filter_c) ** 2
        return thermal / line_r + filter_gm ** 2 * thermal * switch_g / filter_node

    reference = thermal / reference_r * (BAND[1] - BAND[0])
    return 10 * math.log10((reference / alpha) / (band_integral(into_ramp) / alpha ** 2))


@pytest.mark.parametrize("line_r, reference_r", [(1e5, 1e5), (2e5, 1e5), (1e5, 5e5)])
def test_noise_reduction_of_the_ideal_dac(tmp_path, line_r, reference_r):
    changes = {"source_noise_r": line_r, "sink_noise_r": line_r, "reference_noise_r": reference_r}
    found = measure(deck(tmp_path, "noise", "dac_scaling", **dac(**changes)), "reduction_db")
    alpha = alpha_of()
    assert found["alpha_cap"] == pytest.approx(alpha, rel=1e-4)
    assert found["reduction_db"] == pytest.approx(expected_reduction(alpha, line_r, reference_r), abs=0.2)
    assert found["sink_ref_ua"] == pytest.approx(3.0, rel=1e-4)
    assert found["source_ref_ua"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("sink_r, source_r, least", [
    (1e5, 4e5, "sink"),
    (4e5, 1e5, "source"),
])
def test_noise_picks_the_noisier_line(tmp_path, sink_r, source_r, least):
    found = measure(deck(tmp_path, "noise", "dac_scaling", **dac(sink_noise_r=sink_r, source_noise_r=source_r)),
                    "reduction_db")
    alpha = alpha_of()
    assert found["reduction_sink_db"] == pytest.approx(expected_reduction(alpha, sink_r, 1e5), abs=0.2)
    assert found["reduction_source_db"] == pytest.approx(expected_reduction(alpha, source_r, 1e5), abs=0.2)
    assert found["reduction_db"] == pytest.approx(found[f"reduction_{least}_db"], abs=1e-6)


@pytest.mark.parametrize("switch_g", [1e-13, 1e-12])
def test_noise_gives_each_filter_node_the_noise_of_its_conductance(tmp_path, switch_g):
    # the stand-in's switch is a noiseless conductance, as the kit understates an off switch
    changes = {"switch_g": switch_g, "filter_gm": 15e-6}
    found = measure(deck(tmp_path, "noise", "dac_scaling", **dac(**changes)), "reduction_db")
    alpha = alpha_of()
    assert found["sink_switch_fs"] == pytest.approx(switch_g * 1e15, rel=1e-3)
    assert found["source_switch_fs"] == pytest.approx(switch_g * 1e15, rel=1e-3)
    expected = expected_reduction(alpha, 1e5, 1e5, switch_g=switch_g, filter_gm=15e-6)
    assert found["reduction_db"] == pytest.approx(expected, abs=0.2)
    assert expected < expected_reduction(alpha, 1e5, 1e5) - 0.2


@pytest.mark.parametrize("switch_g", [0.0, -0.5e-20])
def test_noise_takes_a_filter_node_below_resolution_at_its_bound(tmp_path, switch_g):
    found = measure(deck(tmp_path, "noise", "dac_scaling", **dac(switch_g=switch_g, filter_gm=15e-6)),
                    "reduction_db")
    assert found["sink_switch_fs"] == pytest.approx(1e-20 * 1e15, rel=1e-6)
    expected = expected_reduction(alpha_of(), 1e5, 1e5, switch_g=1e-20, filter_gm=15e-6)
    assert found["reduction_db"] == pytest.approx(expected, abs=0.2)


def test_noise_is_not_shunted_by_the_output_conductance(tmp_path):
    # an output conductance of 0.1 uS is far above RAMP's susceptance in band; the bench holds RAMP
    # at VCM, as each reset does, so that conductance takes none of the DAC's noise
    found = measure(deck(tmp_path, "noise", "dac_scaling", **dac(out_g=1e-7)), "reduction_db")
    assert found["alpha_cap"] == pytest.approx(alpha_of(), rel=1e-4)
    assert found["reduction_db"] == pytest.approx(expected_reduction(alpha_of(), 1e5, 1e5), abs=0.2)


# references and lines within 20 % of IDAC, filter nodes from -1e-20 S to 1 uS, no negative noise
@pytest.mark.parametrize("changes, printed", [
    ({"reference_gm": 0.79 * 3e-6}, False),
    ({"reference_gm": 0.81 * 3e-6}, True),
    ({"reference_gm": 1.21 * 3e-6}, False),
    ({"reference_gm": 1.19 * 3e-6}, True),
    ({"sink_gain": 0.79},   False),
    ({"sink_gain": 0.81},   True),
    ({"source_gain": 1.21}, False),
    ({"source_gain": 1.19}, True),
    ({"switch_g": 0.9e-20},  True),
    ({"switch_g": 0},        True),
    ({"switch_g": -0.9e-20}, True),
    ({"switch_g": -1.1e-20}, False),
    ({"switch_g": -1e-13},   False),
    ({"switch_g": 0.9e-6},   True),
    ({"switch_g": 1.6e-6},   False),
    ({"sink_noise_r": -1e5},      False),
    ({"reference_noise_r": -1e5}, False),
])
def test_noise_limits_of_a_working_dac(tmp_path, changes, printed):
    path = deck(tmp_path, "noise", "dac_scaling", **dac(**changes))
    if printed:
        assert "reduction_db" in measure(path, "reduction_db")
    else:
        no_figure(path, "reduction_db")


# ------------------------------------------------------------------ broken cells and decks
NAMES = {"scaling": "alpha", "noise": "reduction_db"}


@pytest.mark.parametrize("fake", [None, "dac_open_lines", "dac_scaling_garbled"])
@pytest.mark.parametrize("bench", ["scaling", "noise"])
def test_broken_dac_gives_no_figure(tmp_path, bench, fake):
    no_figure(deck(tmp_path, bench, fake, **IDEAL), NAMES[bench])


@pytest.mark.parametrize("bench, line, replacement", [
    ("scaling", "Vin ", None),
    ("scaling", "Vdump ", None),
    ("scaling", "Ipdac ", None),
    ("scaling", "Vrste ", "Vrste RSTE GND pulse(0\n"),
    ("scaling", "xdut ", "xdut PDAC NDAC D DB CLR CLRB RSTE RSTEB RAMP VDUMP VCM C2P gc_integrator_dac\n"),
    ("noise", "Hramp ", None),
    ("noise", "Vramp ", "Vramp RAMP\n"),
    ("noise", "Indac ", None),
    ("noise", "Isinkprobe ", None),
    ("noise", "Vsourcegate ", None),
    ("noise", "xdut ", "xdut PDAC NDAC D DB CLR CLRB RSTE RSTEB RAMP VDUMP VCM C2P gc_integrator_dac\n"),
])
def test_missing_or_garbled_deck_line_fails(tmp_path, bench, line, replacement):
    path = deck(tmp_path, bench, "dac_scaling", **IDEAL)
    no_figure(replace_line(path, line, replacement), NAMES[bench])


# ------------------------------------------------------------------ deck writer
ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "primitives.toml"


@pytest.mark.parametrize("bench", ["scaling", "noise"])
def test_committed_deck_is_the_written_one(tmp_path, bench):
    from gamutcells import schematic

    written = schematic.bench_deck(ROOT / "xschem" / f"tb_{bench}.sch", tmp_path / f"{bench}.sp", CASES)
    assert written.read_text().splitlines()[1:] == (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
