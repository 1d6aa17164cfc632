# ----------------------------------------------------------------------------
# runs.py : the record of one schematic run
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field


@dataclass
class Run:
    name: str
    finding: str
    corner: str
    figure: str
    limit: str
    passed: bool
    values: dict = field(default_factory=dict)
