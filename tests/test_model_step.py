import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import model_step
from verso import model, post


def test_full_scale_levels_match_the_operating_point():
    unary, binary, output = model_step.full_scale_model(1.70, 1.80, 1.8, 0.15e-9)
    levels = model.differential_levels([0, 255, 128], unary, binary, output)
    assert levels[0] == pytest.approx(0.1, rel=1e-9)
    assert levels[1] == pytest.approx(-0.1, rel=1e-9)
    assert levels[2] == pytest.approx(0.1 - 2 * 0.1 * 32 / 63.75, rel=1e-9)
    assert np.ptp(unary) == 0 and binary[1] == pytest.approx(2 * binary[0])


def test_full_scale_with_outputs_swapped_fails():
    with pytest.raises(post.PostError, match="draws"):
        model_step.full_scale_model(1.80, 1.70, 1.8, 0.15e-9)
