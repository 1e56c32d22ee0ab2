import numpy as np
import pytest

from verso import model


def exact(values):
    return lambda cell, pivot: model.compare_pair(values, cell, pivot, model.Comparator(r_cal=1.0))


# SORT

@pytest.mark.parametrize("seed", range(20))
def test_sort_is_numpy_stable_argsort_with_ties(seed):
    rng = np.random.default_rng(seed)
    values = rng.integers(0, 12, model.UNARY_CELLS)
    assert len(set(values.tolist())) < model.UNARY_CELLS
    result = model.quick_sort(model.UNARY_CELLS, exact(values))
    assert result.order == np.argsort(values, kind="stable").tolist()


@pytest.mark.parametrize("values", [np.arange(63.0), np.arange(63.0)[::-1], np.full(63, 5.0),
                                    np.r_[np.full(31, 2.0), np.full(32, 1.0)]])
def test_sort_of_sorted_reversed_and_equal_arrays(values):
    assert model.quick_sort(63, exact(values)).order == np.argsort(values, kind="stable").tolist()


def test_sort_counts_comparisons_of_one_partition():
    # Every cell ties with the pivot, so one partition of 62 comparisons ends the sort.
    assert model.quick_sort(63, exact(np.zeros(63))).comparisons == 62


def test_wide_dead_zone_returns_index_order():
    values = np.random.default_rng(3).normal(0, 1, 63)
    for offset in (100.0, -100.0):
        comparator = model.Comparator(r_cal=1.0, offset_v=offset)
        result = model.quick_sort(63, lambda cell, pivot: model.compare_pair(values, cell, pivot, comparator))
        assert result.order == list(range(63))


def test_pair_rule_in_both_orders():
    currents = np.array([1.0, 2.0])
    comparator = model.Comparator(r_cal=1.0)
    assert model.compare_pair(currents, 1, 0, comparator) == model.GREATER
    assert model.compare_pair(currents, 0, 1, comparator) == model.LESS
    # An offset larger than the difference gives (1, 1) or (0, 0), a tie either way.
    assert model.compare_pair(currents, 1, 0, model.Comparator(r_cal=1.0, offset_v=1.5)) == model.TIE
    assert model.compare_pair(currents, 1, 0, model.Comparator(r_cal=1.0, offset_v=-1.5)) == model.TIE


def test_noisy_comparator_needs_a_generator():
    with pytest.raises(model.ModelError):
        model.Comparator(r_cal=1.0, noise_v=1e-3).decide(1.0, 0.0)


# MAP

def test_one_first_one_down_on_a_known_list():
    # Ascending list 2 0 4 1 3: positions 0 to 4 take cells 2, 3, 0, 1 and 4.
    assert model.one_first_one_down([2, 0, 4, 1, 3]) == [2, 3, 0, 1, 4]


def test_one_first_one_down_refuses_a_list_that_is_no_permutation():
    with pytest.raises(model.ModelError):
        model.one_first_one_down([0, 0, 1])


def test_map_cancels_a_linear_gradient():
    unary = 1.0 + 0.01 * np.arange(63)
    binary = np.array([0.25, 0.5])
    pos, _ = model.calibrate(unary, model.Comparator(r_cal=1.0))
    assert model.max_inl(model.code_levels(unary, binary, pos)) < 0.2 * model.max_inl(model.code_levels(unary, binary))


# STATIC LINEARITY

def test_inl_of_a_ramp_with_a_known_bow():
    codes = np.arange(256)
    bow = 0.5 * np.sin(np.pi * codes / 255)
    inl, dnl = model.inl_dnl(codes + bow)
    assert inl[128] == pytest.approx(0.5 * np.sin(np.pi * 128 / 255), abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0.5, abs=1e-4)
    assert inl[64] > 0
    assert dnl[0] == pytest.approx(bow[1] - bow[0], abs=1e-12)


def test_inl_of_a_straight_line_with_gain_and_offset_is_zero():
    inl, dnl = model.inl_dnl(3.0 + 2.5 * np.arange(256))
    assert np.max(np.abs(inl)) < 1e-12 and np.max(np.abs(dnl)) < 1e-12


def test_code_levels_of_an_ideal_array():
    levels = model.code_levels(np.full(63, 4.0), np.array([1.0, 2.0]))
    assert levels.tolist() == list(range(256))


@pytest.mark.parametrize("levels", [[0.0, 1.0], [0.0, float("nan"), 2.0], [2.0, 1.0, 0.0]])
def test_inl_refuses_bad_levels(levels):
    with pytest.raises(model.ModelError):
        model.inl_dnl(levels)


# PARAMETERS

@pytest.mark.parametrize("arguments", [dict(r_cal=0.0), dict(r_cal="ten"), dict(r_cal=1.0, offset_v=float("nan")),
                                       dict(r_cal=1.0, noise_v=-1e-6), dict(r_cal=None)])
def test_garbled_comparator_parameters_fail(arguments):
    with pytest.raises(model.ModelError):
        model.Comparator(**arguments)


def test_missing_comparator_parameter_fails():
    with pytest.raises(TypeError):
        model.Comparator()


@pytest.mark.parametrize("sigma", [-0.01, "x", float("inf"), None])
def test_garbled_sigma_fails(sigma):
    with pytest.raises(model.ModelError):
        model.calibration_statistics(sigma, model.Comparator(r_cal=1e4), arrays=2)


def test_calibration_of_ideal_arrays_is_exact():
    result = model.calibration_statistics(0.0, model.Comparator(r_cal=1e4), arrays=3)
    assert result.inl_raw_lsb < 1e-9 and result.inl_cal_lsb < 1e-9


def test_calibration_roughly_halves_the_inl_at_two_percent():
    result = model.calibration_statistics(0.02, model.Comparator(r_cal=1e4), arrays=40, seed=5)
    assert 0.4 < result.inl_raw_lsb < 0.7
    assert result.inl_cal_lsb < 0.6 * result.inl_raw_lsb


# DYNAMIC OUTPUT

OUTPUT = model.Output(r_load=50.0, vdda=1.8, v_ref=1.75, g_rel=0.0, tau=0.2e-9)
UNARY = np.full(63, 31.25e-6)
BINARY = np.array([7.8125e-6, 15.625e-6])


def test_differential_levels_of_an_ideal_array():
    levels = model.differential_levels([0, 128, 255], UNARY, BINARY, OUTPUT)
    # Code 0 puts every cell on outn, so outp sits at vdda and outn 99.6 mV below it.
    assert levels[0] == pytest.approx(50 * 255 * 7.8125e-6)
    assert levels[2] == pytest.approx(-50 * 255 * 7.8125e-6)
    assert levels[1] == pytest.approx(50 * (127 - 128) * 7.8125e-6)


def test_output_conductance_compresses_each_side():
    ideal = model.side_current(2e-3, OUTPUT)
    lossy = model.side_current(2e-3, model.Output(50.0, 1.8, 1.75, 0.02, 0.2e-9))
    # At 0.1 V below vdda the cells lose 2% per volt of the 50 mV below the reference level.
    assert lossy == pytest.approx(2e-3 * (1 + 0.02 * 0.05) / (1 + 0.02 * 50 * 2e-3))
    assert lossy < ideal


def test_held_waveform_settles_with_tau():
    time, signal = model.held_waveform([0.0, 1.0], [0.0, 10e-9], OUTPUT)
    at = np.searchsorted(time, 10e-9 + 0.4e-9)
    assert signal[at] == pytest.approx(1 - np.exp(-(time[at] - 10e-9) / 0.2e-9), rel=1e-9)
    assert signal[np.searchsorted(time, 9e-9)] == 0.0


def test_held_output_without_kick_or_charge_is_the_hold():
    codes = [0, 255, 0, 128]
    launches = np.arange(4) * 10e-9
    time, signal = model.held_output(codes, launches, UNARY, BINARY, OUTPUT)
    reference = model.held_waveform(model.differential_levels(codes, UNARY, BINARY, OUTPUT), launches, OUTPUT)[1]
    assert np.allclose(signal, reference, rtol=0, atol=1e-12)


def test_drain_moves_follow_the_square_of_the_output():
    moves = model.drain_moves([128, 255, 128, 0], UNARY, BINARY, OUTPUT)
    levels = model.differential_levels([128, 255, 128, 0], UNARY, BINARY, OUTPUT)
    expected = -np.diff(levels ** 2) / (2 * 50 * 31.25e-6)
    assert moves[0] == 0
    assert moves[1:] == pytest.approx(expected, rel=1e-6)
    assert moves[1] < 0 and moves[2] > 0


def test_kick_lowers_the_cells_after_a_step_that_pulls_the_drains_down():
    kick = model.Kick(k_slow=1e-3, tau_slow=50e-9, k_fast=0.0, tau_fast=1e-9)
    time, signal = model.held_output([128, 255], [0.0, 10e-9], UNARY, BINARY, OUTPUT, kick=kick)
    level = model.differential_levels([255], UNARY, BINARY, OUTPUT)[0]
    move = model.drain_moves([128, 255], UNARY, BINARY, OUTPUT)[1]
    at = np.searchsorted(time, 15e-9)
    assert signal[at] - level == pytest.approx(level * move * 1e-3 * np.exp(-(time[at] - 10e-9) / 50e-9), rel=1e-6)
    assert abs(signal[at]) < abs(level)


def test_charge_area_of_a_known_jump():
    # Cells 32 to 62 and both binary cells (31.75 units) join outp, whose level drops by 50 mV.
    charge = model.DrainCharge(near=10e-15, far=-2e-15)
    areas = model.charge_areas([128, 255], UNARY, BINARY, OUTPUT, charge)
    outp, outn, _, _ = model.side_levels([128, 255], UNARY, BINARY, OUTPUT)
    jump = outp[1] - outn[0]
    assert jump < 0
    expected = 50 * (-(10e-15 * 31.75 * jump) - (-(-2e-15 * 31.75 * jump)))
    assert areas[1] == pytest.approx(expected, rel=1e-9)
    assert areas[1] > 0
    back = model.charge_areas([255, 128], UNARY, BINARY, OUTPUT, charge)
    assert back[1] > 0


# PARAMETERS FROM BLOCK RUNS

def exponential_step(tau, height, launch=5e-9, stop=40e-9):
    time = np.linspace(0, stop, 40001)
    signal = np.where(time > launch, height * (1 - np.exp(-(time - launch) / tau)), 0.0)
    return time, signal


@pytest.mark.parametrize("height", [0.1, -0.1])
def test_fit_settling_returns_tau_in_both_directions(height):
    time, signal = exponential_step(0.15e-9, height)
    assert model.fit_settling(time, signal, 5e-9, 0.0, height) == pytest.approx(0.15e-9, rel=1e-3)


def test_fit_settling_tells_twice_the_tau():
    time, signal = exponential_step(0.3e-9, 0.1)
    assert model.fit_settling(time, signal, 5e-9, 0.0, 0.1) == pytest.approx(0.3e-9, rel=1e-3)


def test_fit_settling_refuses_a_flat_record():
    time = np.linspace(0, 40e-9, 1001)
    with pytest.raises(model.ModelError):
        model.fit_settling(time, np.zeros_like(time), 5e-9, 0.0, 0.1)
    with pytest.raises(model.ModelError):
        model.fit_settling(time, np.zeros_like(time), 5e-9, 0.1, 0.1)


def test_fit_kick_recovers_two_exponentials():
    truth = model.Kick(k_slow=6e-4, tau_slow=90e-9, k_fast=3.5e-4, tau_fast=12e-9)
    time = np.linspace(0, 220e-9, 22001)
    final, move, launch = -0.1, -3.2, 10e-9
    signal = final * (1 + move * truth.response(time - launch))
    fitted = model.fit_kick(time, signal, launch, final, move)
    assert fitted.k_slow == pytest.approx(6e-4, rel=1e-3)
    assert fitted.tau_slow == pytest.approx(90e-9, rel=1e-3)
    assert fitted.k_fast == pytest.approx(3.5e-4, rel=1e-3)
    assert fitted.tau_fast == pytest.approx(12e-9, rel=1e-3)


def test_fit_kick_refuses_a_short_record_or_no_move():
    time = np.linspace(0, 12e-9, 101)
    with pytest.raises(model.ModelError):
        model.fit_kick(time, np.ones_like(time), 10e-9, -0.1, -3.2)
    with pytest.raises(model.ModelError):
        model.fit_kick(np.linspace(0, 220e-9, 1001), np.ones(1001), 10e-9, -0.1, 0.0)


def test_step_charge_of_a_known_pulse():
    time = np.linspace(0, 30e-9, 30001)
    step = np.where(time < 10e-9, -1e-3, -2e-3)
    pulse = 2e-3 * np.exp(-((time - 10.5e-9) / 0.2e-9) ** 2)
    charge = model.step_charge(time, step + pulse, 10e-9)
    assert charge == pytest.approx(2e-3 * 0.2e-9 * np.sqrt(np.pi), rel=1e-3)
    assert model.step_charge(time, step - pulse, 10e-9) == pytest.approx(-charge, rel=1e-6)


def test_step_charge_refuses_a_short_record():
    time = np.linspace(0, 15e-9, 101)
    with pytest.raises(model.ModelError):
        model.step_charge(time, np.zeros_like(time), 10e-9)


def test_fit_drain_charge_known_answer_and_sign():
    # 31.75 units, 0.1 V: 10 fF a unit gives 31.75 fC more in the run whose drains fall.
    assert model.fit_drain_charge(31.75e-15 + 5e-15, -31.75e-15 + 5e-15, 0.1, 31.75) == pytest.approx(10e-15)
    assert model.fit_drain_charge(-31.75e-15, 31.75e-15, 0.1, 31.75) == pytest.approx(-10e-15)
    with pytest.raises(model.ModelError):
        model.fit_drain_charge(1e-15, 0.0, 0.0, 31.75)
    with pytest.raises(model.ModelError):
        model.fit_drain_charge("x", 0.0, 0.1, 31.75)
