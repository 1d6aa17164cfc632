# ----------------------------------------------------------------------------
# test_magic.py : Magic Tcl for device cells
# ----------------------------------------------------------------------------
import pytest

from gamutcells import magic, tech


def test_script_holds_generator_call_and_sizes():
    script = magic.draw_script([magic.Device("n", 8.0, 1.0, 4)])
    assert "set p [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]" in script
    assert "sky130::sky130_fd_pr__nfet_g5v0d10v5_draw $p" in script
    assert "dict set p w 2.000" in script
    assert "dict set p l 1.000" in script
    assert "dict set p nf 4" in script
    assert "dict set p guard 0" in script
    assert "save gc_nfet_w8_l1_nf4" in script


def test_pfet_uses_pfet_generator():
    script = magic.draw_script([magic.Device("p", 0.42, 0.5, 1)])
    assert "sky130::sky130_fd_pr__pfet_g5v0d10v5_draw $p" in script
    assert "dict set p w 0.420" in script


def test_devices_are_read_again_before_gds():
    device = magic.Device("n", 1.0, 0.5, 1)
    assert "gds write" not in magic.draw_script([device])
    written = magic.write_script([device])
    assert written.index(f"load {device.name}") < written.index("gds write")


@pytest.mark.parametrize("kind, w, l, nf, message", [
    ("n", 0.41, 0.5, 1, "finger width"),
    ("n", 1.0, 0.45, 1, "below the 0.5 um minimum"),
    ("x", 1.0, 0.5, 1, "kind must be n or p"),
    ("p", 1.0, 0.5, 0, "positive whole number"),
])
def test_bad_device_fails(kind, w, l, nf, message):
    with pytest.raises(ValueError, match=message):
        magic.Device(kind, w, l, nf)


def test_draw_writes_gds(tmp_path):
    device = magic.Device("n", 1.0, 0.5, 1)
    paths = magic.draw_devices([device], tmp_path)
    assert paths[device].stat().st_size > 0
    assert (tmp_path / f"{device.name}.mag").is_file()


def test_mim_unit_capacitance_against_ngspice(tmp_path):
    """The unit's hand capacitance (area and perimeter) against the kit's model in an AC run."""
    import re
    import subprocess

    unit = magic.MimUnit(4.81, 4.81)
    library = tech.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = tmp_path / "unit.sp"
    deck.write_text(f"""* one MiM unit at 1 MHz
.lib {library} tt
xc top 0 sky130_fd_pr__cap_mim_m3_1 W={unit.w} L={unit.l} m=1
vt top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_ff = abs(imag(i(vt))) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    found = re.search(r"c_ff = ([-+0-9.e]+)", done.stdout)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    assert float(found.group(1)) == pytest.approx(unit.capacitance_ff(), rel=0.03)


def test_mim_unit_side_limits():
    with pytest.raises(ValueError, match="outside"):
        magic.MimUnit(1.99, 4.0)
    assert magic.MimUnit(2.0, 30.0).capacitance_ff() == pytest.approx(2.0 * 60 + 0.19 * 64)
