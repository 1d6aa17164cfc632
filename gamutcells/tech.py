# ----------------------------------------------------------------------------
# tech.py : sky130A layers, placement rules and device names
# ----------------------------------------------------------------------------
import os
from pathlib import Path

KIT = "sky130A"

DBU = 0.001

# ------------------------------------------------------------------ layers
NWELL   = (64, 20)
DNWELL  = (64, 18)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
LICON   = (66, 44)
LI1     = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
VIA4    = (71, 44)
MET5    = (72, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
HVI     = (75, 20)
HVNTM   = (125, 20)

LABELS = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ------------------------------------------------------------------ rules in nm
# Values are the sky130 rules that placement needs, rounded up to the 5 nm grid.
GRID          = 5
LICON_SIZE    = 170
LICON_PITCH   = 380
TAP_LICON_ENC = 120
MCON_SIZE     = 170
MCON_PITCH    = 380
VIA1_SIZE     = 150
VIA1_MET_ENC  = 85
VIA2_SIZE     = 200
MET4_SPACE    = 300
IMPLANT_ENC   = 125
HVI_ENC       = 600
NWELL_ENC_PDIFF = 330
NWELL_OVER_DNWELL_OUT = 400

# ------------------------------------------------------------------ devices
MODELS = {
    "n": "sky130_fd_pr__nfet_g5v0d10v5",
    "p": "sky130_fd_pr__pfet_g5v0d10v5",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "pnp": "sky130_fd_pr__pnp_05v5_W3p40L3p40",
}
MIN_L = 0.5
MIN_W = 0.42
LATCHUP_UM = 15.0
MIM_AREA_FF      = 2.0
MIM_PERIMETER_FF = 0.19
MIM_MIN_SIDE     = 2.0
MIM_MAX_SIDE     = 30.0
MIM_SPACE_MET3   = 1340


def pdk_root():
    """The kit folder; a missing PDK_ROOT or kit is an error, never a default."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the sky130A kit lies under it")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise RuntimeError(f"no {KIT} kit under PDK_ROOT={root}")
    return kit


def magicrc():
    return pdk_root() / "libs.tech" / "magic" / f"{KIT}.magicrc"


def xschemrc():
    return pdk_root() / "libs.tech" / "xschem" / "xschemrc"
