# ----------------------------------------------------------------------------
# block.py : gc_integrator, the amplifier and DAC with C1, CAUX and switches
# ----------------------------------------------------------------------------
from gamutcells.blocks.record import Bench, Block

# Junctions on IN leak pA at 85 C against the 600 fA tone unless their wells follow IN,
# so each switch with a diffusion on IN, or on a plate that joins IN in integration,
# stands in a deep n-well guard whose isolated p-well and n-well ring are on VCM.
BLOCK = Block(
    cell="gc_integrator",
    blocks=("gc_integrator_amp", "gc_integrator_dac"),
    guards=tuple(
        {"name": f"in_{part}", "enclose": f"gc_switch_{part}", "ring": "p", "deep_nwell": True, "spacing": 1.5,
         "sensitive": ["A", "B"]}
        for part in ("c1_switch", "clr_switch", "c2_plate", "caux_plate")
    ),
    benches=(Bench("loop", "gc_integrator"),),
    drawn=False,
)

# Instances of the schematic whose wells are IN's guard, as (instance, enclosed part)
IN_SWITCHES = {
    "xc1_in": "c1_switch", "xclr_in": "clr_switch", "xc2_in": "c2_plate", "xc2_vcm": "c2_plate",
    "xaux_in": "caux_plate", "xaux_vcm": "caux_plate",
}

# Nets that join IN during integration
IN_NETS = ["IN", "C1A", "C2P", "AUXP"]
