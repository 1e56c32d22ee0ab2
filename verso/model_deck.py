from dataclasses import dataclass
from pathlib import Path

from verso import measure, spice_run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model_sine.sp"
CURRENTS = "cell_currents.txt"
WAVES = "model_sine.txt"

UNARY_CELLS = 63
CAL_LOW_V = 1.70
CAL_HIGH_V = 1.80

# RECORD LAYOUT
# Falling clk edges count from 0 at the first one (10.05 ns). The drivers take code k of the
# binary lead-in at edge BINARY_EDGES[k] and hold it for one period; code 0 is also the state
# from the start of the run. Sine sample n is taken at edge SAMPLE_EDGE + n.
BINARY_EDGES = {0: 1, 1: 2, 2: 3, 3: 4}
LEAD_IN = 2
SAMPLE_EDGE = 5 + LEAD_IN
SAMPLES = 64

# About four times the timepoints of a run at tt.
MAX_POINTS = 40_000


def simulate(folder, header, netlist):
    """Run the model's sine deck in folder, leaving CURRENTS and WAVES there; returns the log text."""
    return spice_run.run_deck(DECK, folder, header, netlist, outputs=(CURRENTS, WAVES),
                              max_points=MAX_POINTS, name="model_sine")


@dataclass(frozen=True)
class CellCurrents:
    unary: tuple                # A drawn from cala by each unary cell alone, cala at 1.75 V
    all_low: float              # A drawn by all unary cells together, cala at CAL_LOW_V
    all_high: float             # the same at CAL_HIGH_V

    @property
    def conductance(self):
        """Output conductance of the 63 unary cells together, in siemens."""
        return (self.all_high - self.all_low) / (CAL_HIGH_V - CAL_LOW_V)


def read_cell_currents(path):
    unary_keys = [f"unary{cell}" for cell in range(UNARY_CELLS)]
    values = measure.read_values(path, (*unary_keys, "all_1v70", "all_1v80"), "cell current", only=True)
    for key, value in values.items():
        if value <= 0:
            raise measure.MeasurementError(
                f"{path}: {key} = {value:g} A, where a cell draws current from cala"
            )
    return CellCurrents(
        unary=tuple(values[key] for key in unary_keys),
        all_low=values["all_1v70"],
        all_high=values["all_1v80"],
    )
