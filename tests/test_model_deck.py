import re
from pathlib import Path

import pytest

from verso import measure, model_deck

CASES = Path(__file__).resolve().parent / "cases"


def test_cell_currents_known_answer():
    cells = model_deck.read_cell_currents(CASES / "cell_currents_good.txt")
    assert len(cells.unary) == 63
    assert cells.unary[0] == pytest.approx(31.25e-6 * (1 - 0.02 * 31 / 31))
    assert cells.unary[1] == pytest.approx(31.25e-6 * (1 + 0.02 * 6 / 31))
    assert cells.all_low == pytest.approx(1.9759e-3)
    assert cells.conductance == pytest.approx(4e-6, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("cell_currents_missing.txt", "missing unary40"),
    ("cell_currents_garbled.txt", "not a 'name = number' line"),
    ("cell_currents_sign.txt", "unary62"),
    ("cell_currents_empty.txt", "empty"),
    ("cell_currents_absent.txt", "no such"),
])
def test_cell_currents_bad_file_fails(case, message):
    with pytest.raises(measure.MeasurementError, match=message):
        model_deck.read_cell_currents(CASES / case)


def test_deck_layout_matches_its_comment():
    text = model_deck.DECK.read_text()
    edge_ns = 10.05 + 10 * model_deck.SAMPLE_EDGE
    assert f"F_{model_deck.SAMPLE_EDGE} ({edge_ns:.2f} ns)" in text
    assert f"F_{model_deck.SAMPLE_EDGE + model_deck.SAMPLES - 1}," in text
    end_ns = edge_ns + 10 * model_deck.SAMPLES
    assert f"record ends at {end_ns:.2f} ns" in text
    stop = re.search(r"^\.tran \S+ (\S+)n$", text, re.M)
    assert stop and end_ns + 1 < float(stop.group(1)) < end_ns + 5
