# ----------------------------------------------------------------------------
# runs.py : the schematic runs behind the sizing report
# ----------------------------------------------------------------------------
from dataclasses import dataclass, field
from pathlib import Path


@dataclass
class Run:
    name: str
    finding: str
    corner: str
    figure: str
    limit: str
    passed: bool
    values: dict = field(default_factory=dict)


def all_runs(result, design, folder):
    """Every run of the transient and static sets, in order, each in its own folder."""
    from gamutcells.blocks.integrator import runs_static, runs_transient

    found = []
    for run in [*runs_transient.RUNS, *runs_static.RUNS]:
        found.append(run(result, design, Path(folder) / run.__name__))
    return found
