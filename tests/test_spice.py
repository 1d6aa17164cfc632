# ----------------------------------------------------------------------------
# test_spice.py : corners, log judge and figure reader of the runner
# ----------------------------------------------------------------------------
import threading
import time

import pytest

from gamutcells import spice
from gamutcells.blocks.integrator import devices, sizing

# A stand-in for ngspice that prints FAKE_LOG and exits with FAKE_EXIT, and
# reports its thread count, its HSPICE mode and whether stdin was left open.
FAKE_NGSPICE = """#!/bin/sh
if read line; then echo "stdin_open = 1"; fi
echo "omp = ${OMP_NUM_THREADS:-0}"
echo "hsa = $(grep -c ngbehavior=hsa .spiceinit)"
echo "threads = $(grep -c 'set num_threads=1' .spiceinit)"
printf '%b' "$FAKE_LOG"
sleep "${FAKE_SLEEP:-0}"
exit "${FAKE_EXIT:-0}"
"""

LOG = "Measurements for Transient Analysis\nend_up              =  1.653502e+00\nend_down = 1.646e+00\n"


@pytest.fixture
def fake(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    monkeypatch.setenv("FAKE_LOG", "")
    return tmp_path / "run"


# ------------------------------------------------------------------ corners
def test_corner_table_holds_the_seven_corners():
    table = {name: (corner.process, corner.vdd, corner.celsius, corner.capacitors)
             for name, corner in spice.CORNERS.items()}
    assert table == {"tt": ("tt", 3.3, 27, "nominal"), "slow": ("ss", 3.0, 85, "high"),
                     "fast": ("ff", 3.6, -40, "low"), "slow_cold": ("ss", 3.0, -40, "high"),
                     "fast_hot": ("ff", 3.0, 85, "low"), "sf": ("sf", 3.3, 27, "nominal"),
                     "fs": ("fs", 3.3, 27, "nominal")}


def test_device_table_and_sizing_take_the_same_corners():
    assert devices.CORNERS == tuple((name, corner.process, corner.celsius) for name, corner in spice.CORNERS.items())
    assert sizing.CORNER_TEMPS == {name: corner.celsius for name, corner in spice.CORNERS.items()}


@pytest.mark.parametrize("limits", ["integrator", "primitives"])
def test_corners_of_the_locked_limits_are_the_runners(limits):
    import tomllib
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "signoff" / f"{limits}.limits.toml"
    levels = {None: "nominal", "high": "high", "low": "low"}
    for entry in tomllib.loads(path.read_text())["corner"]:
        corner = spice.CORNERS[entry["name"]]
        assert entry.get("res") == entry.get("cap")
        assert (corner.process, corner.vdd, corner.celsius, corner.capacitors) == \
               (entry["process"], entry["vdd"], entry["temp"], levels[entry.get("cap")])


# ------------------------------------------------------------------ models
def test_library_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.RunError, match="PDK_ROOT is not set"):
        spice.library()


def test_library_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.RunError, match="no sky130A kit"):
        spice.models("tt")


def test_kit_without_its_library_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.RunError, match="no model library"):
        spice.library()


def test_models_name_the_section():
    assert spice.models("ss") == f".lib {spice.library()} ss"


@pytest.mark.parametrize("corner, passive", [("slow", "high"), ("fast", "low")])
def test_kit_models_take_the_passive_corner(corner, passive):
    text = spice.kit_models(corner)
    assert f"parameters_cap_{passive}.spice" in text and "cap_nom" not in text
    assert f"res_{passive}__cap_{passive}.spice" in text


def test_kit_models_keep_nominal_passives_at_tt():
    text = spice.kit_models("tt")
    assert "parameters_cap_nom.spice" in text and "res_typical__cap_typical.spice" in text
    assert f".include {spice.library().parent}" in text


# ------------------------------------------------------------------ log judge
@pytest.mark.parametrize("line", [
    "Error: no such vector as v(nonode).",
    "  error on line 3 : r1 a 0",
    "Error on line 2 :",
    "Errors in the deck",
    "ERROR: out of memory",
    " .measure tran vbad find v(nonode) at=1n failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 2e-19",
    "Warning: singular matrix:  check node a",
    "Error: unknown subckt: xmissing a b nosuchcell",
    "could not find a valid modelname",
    "Note: no convergence in the op point",
    "vector v(x) is not available",
    "stderr error: cannot open deck.raw",
])
def test_a_fault_line_fails(line):
    with pytest.raises(spice.RunError, match="reported a fault on deck"):
        spice.judge(LOG + line + "\n", "on deck")


def test_figures_named_error_are_no_fault():
    spice.judge("error1 = 1.2e-01\nerror2 = -3.0e-01\nNote: Simulation executed from .control section\n")


# ------------------------------------------------------------------ figure reader
def test_named_figures_are_read():
    assert spice.figures(LOG, ["end_up", "end_down"], "on deck") == {"end_up": 1.653502, "end_down": 1.646}


def test_measured_figures_with_their_fields_are_read():
    log = "qin                 =   5.37441e-18 from=  0.00000e+00 to=  9.76563e-07\ng_up = 8.6e-01 at= 1.0e+00\n"
    assert spice.figures(log) == {"qin": 5.37441e-18, "g_up": 0.86}


def test_other_lines_with_an_equals_sign_are_no_figures():
    assert spice.figures("Stack = 0 bytes.\nDoing analysis at TEMP = 27.000000\na = 1\n") == {"a": 1.0}


def test_printed_values_are_read_by_section():
    found = spice.figures("a = 1.5e-3\nsection one\nonoise_total = 2e-12\nsection two\nonoise_total = 3e-12\n")
    assert found == {"a": 1.5e-3, "one:onoise_total": 2e-12, "two:onoise_total": 3e-12}


@pytest.mark.parametrize("log, message", [
    ("gain3 = 4.5.6\n", "not a number"),
    ("gain3 = nan\n", "not finite"),
    ("gain3 = inf\n", "not finite"),
    ("gain3 = -inf\n", "not finite"),
    ("gain3 = 1\ngain3 = 2\n", "printed twice"),
    ("gain3 = 2\ngain3 = 1\n", "printed twice"),
])
def test_garbled_printed_value_fails(log, message):
    with pytest.raises(spice.RunError, match=message):
        spice.figures(log)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("end_down = 1.646e+00\n", ""), "printed no end_down"),
    (LOG.replace("1.646e+00", "1.6.46e+00"), "is not a number"),
    (LOG.replace("1.646e+00", "nan"), "not finite"),
    (LOG + "end_down = 1.7\n", "printed twice"),
    (LOG + " .measure tran vbad find v(nonode) at=1n failed!\n", "fault"),
    (LOG + "Error: no such vector as v(nonode).\n", "fault"),
    (LOG + "doAnalyses: TRAN:  Timestep too small; time = 2e-19\n", "fault"),
])
def test_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(spice.RunError, match=message):
        spice.figures(log, ["end_up", "end_down"], "on deck")


def test_a_garbled_figure_that_is_not_asked_for_is_left_alone():
    assert spice.figures(LOG + "other = 1.2.3\n", ["end_up"]) == {"end_up": 1.653502}


def test_a_garbled_startup_sample_fails():
    log = "idd0 = 3.1e-05\nidd1 = 3.1.0e-05\n"
    with pytest.raises(spice.RunError, match="not a number"):
        spice.figures(log, ["idd0", "idd1"], "on deck")
    with pytest.raises(spice.RunError, match="printed no idd2"):
        spice.figures(log.replace("3.1.0", "3.1"), ["idd0", "idd1", "idd2"], "on deck")


def test_missing_needed_value_fails():
    with pytest.raises(spice.RunError, match="printed no b"):
        spice.need({"a": 1.0}, "a", "b")


# ------------------------------------------------------------------ runs
def test_a_run_is_on_one_thread_with_stdin_closed(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "gain = 2.5\\n")
    found = spice.simulate("* deck\n.end\n", fake, "p5")
    assert found == {"omp": 1.0, "hsa": 0.0, "threads": 1.0, "gain": 2.5}
    assert (fake / "p5.sp").read_text() == "* deck\n.end\n"
    assert "gain = 2.5" in (fake / "p5.log").read_text()


def test_a_run_in_hspice_mode_writes_its_lines(fake):
    assert spice.simulate("* deck\n.end\n", fake, hsa=True)["hsa"] == 1.0
    assert (fake / ".spiceinit").read_text() == "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def test_an_exit_code_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_EXIT", "3")
    with pytest.raises(spice.RunError, match=r"ngspice failed on .*deck\.sp \(exit 3\)"):
        spice.simulate("* deck\n.end\n", fake)


def test_a_fault_with_a_clean_exit_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_LOG", "gain = 2.5\\nError: no such vector gain2\\n")
    with pytest.raises(spice.RunError, match="reported a fault on .*: Error: no such vector gain2"):
        spice.run("* deck\n.end\n", fake)


def test_a_missing_figure_of_a_run_fails(fake):
    with pytest.raises(spice.RunError, match="printed no gain"):
        spice.simulate("* deck\n.end\n", fake, names=["gain"])


def test_a_run_past_its_time_out_fails(fake, monkeypatch):
    monkeypatch.setenv("FAKE_SLEEP", "5")
    with pytest.raises(spice.RunError, match="did not finish .* in 1 s"):
        spice.run("* deck\n.end\n", fake, timeout=1)


def test_ngspice_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.RunError, match="ngspice is not on PATH"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_a_real_run_prints_its_figure(tmp_path):
    deck = "* divider\nv1 a 0 3\nr1 a b 2k\nr2 b 0 1k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert spice.simulate(deck, tmp_path, hsa=True) == {"vb": pytest.approx(1.0)}


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    deck = "* broken\nr1 a 0 1k\nxmissing a b nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.RunError, match="ngspice failed"):
        spice.simulate(deck, tmp_path)


# ------------------------------------------------------------------ workers
def test_each_keeps_the_order_of_its_items():
    def job(delay):
        time.sleep(delay)
        return delay

    assert spice.each(job, [0.2, 0.0, 0.1]) == [0.2, 0.0, 0.1]


def test_each_runs_on_the_fixed_count_of_workers():
    running, most, lock = [0], [0], threading.Lock()

    def job(_):
        with lock:
            running[0] += 1
            most[0] = max(most[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1

    spice.each(job, range(8))
    assert most[0] == spice.WORKERS


def test_no_worker_fails():
    with pytest.raises(spice.RunError, match="0 workers"):
        spice.each(len, ["a"], workers=0)


@pytest.mark.parametrize("log", ["Circuit: * t\n\nError: circuit not parsed.\n",
                                 "Circuit: * t\n\n  \nError: circuit not parsed.\n"])
def test_judge_names_the_fault_line_after_a_blank_one(log):
    with pytest.raises(spice.RunError, match="Error: circuit not parsed"):
        spice.judge(log)
