# ----------------------------------------------------------------------------
# test_benches.py : bench deck figures on ideal stand-in cells
# ----------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FAKES   = ROOT / "tests" / "cases" / "benches"
VDD     = 3.3
CHOLD   = 100e-15

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)

# ngspice 45 falls back to a transient operating point after a singular
# matrix and reports success, so that warning is treated as a failure too.
FAULT = re.compile(r"^Error|singular matrix", re.MULTILINE)


class BenchError(Exception):
    def __init__(self, message, log):
        super().__init__(message)
        self.log = log


# ------------------------------------------------------------------ helpers
def deck(tmp_path, bench, fake=None, **params):
    """The bench as signoff runs it, with vdd, parameters and the fake cell after the title."""
    title, *rest = (BENCHES / f"{bench}.sp").read_text().splitlines(keepends=True)
    header = [f".param vdd={VDD}\n"]
    header += [f".param {name}={value}\n" for name, value in params.items()]
    if fake:
        header.append((FAKES / f"{fake}.sp").read_text())
    path = tmp_path / f"{bench}.sp"
    path.write_text(title + "".join(header) + "".join(rest))
    return path


def figures(log):
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def simulate(path):
    (path.parent / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    if result.returncode != 0 or FAULT.search(log):
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode})", log)
    return log


def measure(path, name):
    log = simulate(path)
    found = figures(log)
    if name not in found:
        raise BenchError(f"{path.name} printed no {name}", log)
    return found


def no_figure(path, name):
    """The deck must fail or leave its figure unprinted."""
    with pytest.raises(BenchError) as caught:
        measure(path, name)
    assert name not in figures(caught.value.log)


def replace_line(path, start, replacement):
    """The deck with its one line that begins with start replaced, or removed for None."""
    lines = path.read_text().splitlines(keepends=True)
    hits = [index for index, text in enumerate(lines) if text.startswith(start)]
    assert len(hits) == 1, f"{path.name} has {len(hits)} lines that begin with {start!r}"
    lines[hits[0]] = replacement or ""
    path.write_text("".join(lines))
    return path


# ------------------------------------------------------------------ mirror
@pytest.mark.parametrize("gain1, gain2, expected", [
    (1.0,    1.0,   0.0),
    (1.008,  1.003, 0.8),
    (1.003,  0.992, 0.8),
    (1.0101, 1.0,   1.01),
    (0.995,  0.998, 0.5),
])
def test_mirror_ratio_error(tmp_path, gain1, gain2, expected):
    found = measure(deck(tmp_path, "mirror", "mirror", gain1=gain1, gain2=gain2), "ratio_error_pct")
    assert found["iin_ua"] == pytest.approx(1.0, abs=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(expected, abs=1e-4)


# ------------------------------------------------------------------ pair
@pytest.mark.parametrize("offset_mv", [2.5, -3.7, 0.4])
def test_pair_offset(tmp_path, offset_mv):
    path = deck(tmp_path, "pair", "pair", offset=offset_mv * 1e-3, gm=100e-6)
    found = measure(path, "offset_mv")
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=1e-4)
    assert found["linear_mv"] == pytest.approx(offset_mv, abs=1e-4)
    assert found["gm_us"] == pytest.approx(100, rel=1e-6)


# ------------------------------------------------------------------ switch
@pytest.mark.parametrize("c_clk, c_clkb", [
    (0.3e-15, 0.0),
    (0.0,     0.3e-15),
    (0.3e-15, 0.1e-15),
    (0.2e-15, 0.2e-15),
])
def test_switch_charge(tmp_path, c_clk, c_clkb):
    found = measure(deck(tmp_path, "switch", "switch", c_clk=c_clk, c_clkb=c_clkb), "charge_fc")

    # CLK falls and CLKB rises by VDD, shared with the hold capacitor
    step = VDD * (c_clkb - c_clk) / (CHOLD + c_clk + c_clkb)
    signed_fc = CHOLD * step * 1e15
    assert found["charge_fc"] == pytest.approx(abs(signed_fc), abs=1e-3)
    assert found["charge_signed_fc"] == pytest.approx(signed_fc, abs=1e-3)
    assert found["current_fc"] == pytest.approx(signed_fc, abs=1e-3)


# ------------------------------------------------------------------ mim
@pytest.mark.parametrize("c1, c2, expected", [
    (100e-15, 10.0e-12,   0.0),
    (100e-15, 10.051e-12, 0.51),
    (100e-15, 9.949e-12,  0.51),
    (20e-12,  100e-15,    99.995),
])
def test_mim_ratio_error(tmp_path, c1, c2, expected):
    found = measure(deck(tmp_path, "mim", "mim", c1=c1, c2=c2), "ratio_error_pct")
    assert found["c1_ff"] == pytest.approx(c1 * 1e15, rel=1e-6)
    assert found["c2_ff"] == pytest.approx(c2 * 1e15, rel=1e-6)
    assert found["ratio_error_pct"] == pytest.approx(expected, abs=1e-4)


# ------------------------------------------------------------------ broken cells
FIGURES = {
    "mirror": "ratio_error_pct",
    "pair":   "offset_mv",
    "switch": "charge_fc",
    "mim":    "ratio_error_pct",
}


@pytest.mark.parametrize("bench, fake", [
    ("mirror", None),
    ("pair",   None),
    ("switch", None),
    ("mim",    None),
    ("mirror", "mirror_garbled"),
    ("mirror", "mirror_open_input"),
    ("pair",   "pair_open_tail"),
    ("switch", "switch_open"),
])
def test_broken_cell_gives_no_figure(tmp_path, bench, fake):
    name = FIGURES[bench]
    with pytest.raises(BenchError) as caught:
        measure(deck(tmp_path, bench, fake), name)
    printed = figures(caught.value.log)
    assert name not in printed, f"{bench} printed {name} = {printed[name]} for a broken cell"


# ------------------------------------------------------------------ ratios from the case file
CASES = ROOT / "tests" / "cases" / "primitives.toml"


def rewritten_case_file(tmp_path, old, new):
    text = CASES.read_text()
    assert old in text
    path = tmp_path / "cases.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def bench_from(tmp_path, bench, case_file, fake, **params):
    from gamutcells import schematic

    written = schematic.bench_deck(ROOT / "xschem" / f"tb_{bench}.sch", tmp_path / "written" / f"{bench}.sp", case_file)
    title, *rest = written.read_text().splitlines(keepends=True)
    header = [f".param vdd={VDD}\n", *(f".param {name}={value}\n" for name, value in params.items())]
    header.append((FAKES / f"{fake}.sp").read_text())
    path = tmp_path / f"{bench}.sp"
    path.write_text(title + "".join(header) + "".join(rest))
    return path


def test_changed_mirror_ratio_changes_the_expected_current(tmp_path):
    # gc_mirror_nb is the second mirror of the file; its outputs [2, 2] become [2, 4]
    text = CASES.read_text()
    start = text.index('name         = "nb"')
    end = text.index("[[mirror]]", start)
    block = text[start:end]
    path = tmp_path / "cases.toml"
    path.write_text(text[:start] + block.replace("output_units = [2, 2]", "output_units = [2, 4]") + text[end:])

    deck_text = bench_from(tmp_path, "mirror", path, "mirror", gain1=1.0, gain2=2.0)
    assert ".csparam ratio2 = 2" in deck_text.read_text()
    assert measure(deck_text, "ratio_error_pct")["ratio_error_pct"] == pytest.approx(0.0, abs=1e-4)

    unchanged = bench_from(tmp_path, "mirror", path, "mirror", gain1=1.0, gain2=1.0)
    assert measure(unchanged, "ratio_error_pct")["ratio_error_pct"] == pytest.approx(50.0, abs=1e-4)


def test_changed_mim_ratio_changes_the_expected_capacitance(tmp_path):
    path = rewritten_case_file(tmp_path, "units        = [2, 200]", "units        = [2, 100]")
    found = measure(bench_from(tmp_path, "mim", path, "mim", c1=100e-15, c2=5e-12), "ratio_error_pct")
    assert found["ratio_error_pct"] == pytest.approx(0.0, abs=1e-4)
    found = measure(bench_from(tmp_path, "mim", path, "mim", c1=100e-15, c2=10e-12), "ratio_error_pct")
    assert found["ratio_error_pct"] == pytest.approx(100.0, abs=1e-4)


@pytest.mark.parametrize("bench", ["mirror", "mim"])
def test_deck_without_its_ratios_gives_no_figure(tmp_path, bench):
    path = deck(tmp_path, bench, bench, gain1=1.0, gain2=1.0, c1=100e-15, c2=10e-12)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(".csparam")))
    no_figure(path, FIGURES[bench])


def test_bench_of_a_cell_no_case_builds_fails(tmp_path):
    from gamutcells import schematic

    path = tmp_path / "cases.toml"
    path.write_text('kit = "sky130A"\n[[mirror]]\nname = "nx"\ntype = "n"\nunit_w = 2.0\nunit_l = 2.0\n'
                    'cascode_w = 2.0\ncascode_l = 2.0\n')
    with pytest.raises(schematic.SchematicError, match="gc_mirror_nb, which no case"):
        schematic.bench_deck(ROOT / "xschem" / "tb_mirror.sch", tmp_path / "mirror.sp", path)
