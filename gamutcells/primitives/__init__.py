# ----------------------------------------------------------------------------
# __init__.py : the primitive generators by case kind
# ----------------------------------------------------------------------------
from gamutcells.primitives import guard, mim, mirror, pair, switch

KINDS = {"mirror": mirror, "pair": pair, "switch": switch, "mim": mim, "guard": guard}
