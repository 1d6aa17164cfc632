# ----------------------------------------------------------------------------
# runs.py : record of one schematic run of the integrator
# ----------------------------------------------------------------------------
from dataclasses import dataclass


@dataclass
class Run:
    name: str       # e.g. "p2_ramp_switch"
    finding: str    # "P2", or "" for a budget run
    corner: str
    figure: str     # what the report prints, e.g. "0.42 % of +0.29 V, 0.14 % of -0.29 V"
    limit: str      # e.g. "at most 2 %"
    passed: bool
    values: dict    # the raw numbers, by name
