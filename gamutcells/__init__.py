# ----------------------------------------------------------------------------
# __init__.py : gamutcells analog layout primitives on sky130A
# ----------------------------------------------------------------------------
"""SKY130 analog layout primitives and the blocks drawn from them."""

__version__ = "0.1.0"
