import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "logic"))

import make_cal_vectors  # noqa: E402
import run_rtl_tests  # noqa: E402

CELLS = 63
UNIT = make_cal_vectors.UNIT
COMMITTED = ROOT / "tests" / "cases" / "cal_vectors.txt"

# 1F1D of the list in index order: cell c < 32 at 2c, cell 62 - j at 2j + 1.
IDENTITY_POS = tuple(2 * c if c < 32 else 2 * (CELLS - 1 - c) + 1 for c in range(CELLS))


def good_log(vectors=200, maps=0, files=0):
    return (f"vectors = {vectors}\ncomparisons = 70000\ncycles = 19000000\n"
            f"map_failures = {maps}\nfile_failures = {files}\n{maps + files} passed, 0 failed\n")


# GENERATOR

def test_committed_vectors_are_current():
    assert COMMITTED.read_text() == make_cal_vectors.render(make_cal_vectors.vector_set())


def test_vector_set_holds_the_named_cases():
    vectors = make_cal_vectors.parse(COMMITTED.read_text())
    assert len(vectors) >= 200
    offsets = [vector.offset for vector in vectors]
    assert min(offsets) < 0 and max(offsets) > 0 and 0 in offsets
    assert any(len(set(vector.values)) < CELLS for vector in vectors)
    assert any(list(vector.values) == sorted(vector.values) and len(set(vector.values)) == CELLS
               for vector in vectors)
    assert any(list(vector.values) == sorted(vector.values, reverse=True) and len(set(vector.values)) == CELLS
               for vector in vectors)
    # Every pair ties when offset > spread, or -offset >= spread.
    wide = [vector for vector in vectors
            if max(vector.offset - 1, -vector.offset) >= max(vector.values) - min(vector.values) > 0]
    assert len(wide) >= 2 and all(vector.pos == IDENTITY_POS for vector in wide)
    assert max(vector.depth for vector in vectors) == 4


def test_equal_cells_keep_index_order():
    vector = make_cal_vectors.expected(np.full(CELLS, UNIT), 0)
    assert vector.pos == IDENTITY_POS
    assert (vector.comparisons, vector.depth) == (62, 0)


def test_sorted_and_reversed_arrays():
    # Middle pivots halve a sorted range exactly: 62 + 2 x 30 + 4 x 14 + 8 x 6 + 16 x 2 comparisons.
    rising = make_cal_vectors.expected(UNIT + 3 * np.arange(CELLS), 0)
    assert rising.pos == IDENTITY_POS
    assert (rising.comparisons, rising.depth) == (258, 4)
    falling = make_cal_vectors.expected(UNIT + 3 * np.arange(CELLS)[::-1], 0)
    assert falling.pos == tuple(IDENTITY_POS[CELLS - 1 - c] for c in range(CELLS))
    assert falling.comparisons == 258


@pytest.mark.parametrize("offset, greater", [(0, True), (3, True), (4, False), (-2, True), (-3, False)])
def test_offset_sign_and_dead_zone_edge(offset, greater):
    # One cell 3 above the rest. q = value[a] - value[b] + offset > 0 makes it the largest unless
    # the offset reaches 4, or -3, where one of the two decisions turns and the pair ties.
    values = np.full(CELLS, UNIT)
    values[5] += 3
    vector = make_cal_vectors.expected(values, offset)
    assert vector.pos[5] == (1 if greater else IDENTITY_POS[5])


# READER

def two_vectors():
    return make_cal_vectors.render(make_cal_vectors.vector_set()[:2])


def damaged(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


GARBLED = {
    "empty": lambda text: "",
    "header": lambda text: damaged(text, "# Generated", "# Written"),
    "count": lambda text: damaged(text, "vectors 2", "vectors 3"),
    "word": lambda text: damaged(text, "values 1000", "values 1e3"),
    "short": lambda text: damaged(text, "values 1000 ", "values "),
    "repeated_pos": lambda text: damaged(text, "pos 0 2 4", "pos 0 0 4"),
    "numbering": lambda text: damaged(text, "vector 1 offset", "vector 2 offset"),
    "no_end": lambda text: damaged(text, "\nend\n", "\n"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_is_refused(name):
    with pytest.raises(make_cal_vectors.VectorError):
        make_cal_vectors.parse(GARBLED[name](two_vectors()))


def test_good_file_reads_back():
    vectors = make_cal_vectors.parse(two_vectors())
    assert [vector.comparisons for vector in vectors] == [62, 258]
    assert vectors[0].pos == IDENTITY_POS


# FIGURE OF A RUN

def test_clean_run_counts_zero():
    assert run_rtl_tests.calibrate_failures(good_log(), 0, 200) == 0


def test_failed_maps_are_counted():
    assert run_rtl_tests.calibrate_failures(good_log(maps=3), 3, 200) == 3
    assert run_rtl_tests.calibrate_failures(good_log(files=1), 1, 200) == 1


@pytest.mark.parametrize("log", [
    "",
    good_log().replace("map_failures = 0\n", ""),
    good_log().replace("file_failures = 0\n", ""),
    good_log().replace("vectors = 200\n", ""),
    good_log().replace("map_failures = 0", "map_failures = none"),
])
def test_missing_or_garbled_count_is_a_failure(log):
    assert run_rtl_tests.calibrate_failures(log, 0, 200) >= 1


def test_short_run_and_stray_failures_count():
    assert run_rtl_tests.calibrate_failures(good_log(vectors=199), 0, 200) == 1
    assert run_rtl_tests.calibrate_failures(good_log(), 2, 200) == 1


# EXIT STATUS

def test_figures_run_leaves_judged_failures_to_the_rows():
    assert run_rtl_tests.exit_status(True, 188, 0) == 0
    assert run_rtl_tests.exit_status(True, 0, 0) == 0


def test_unjudged_failure_stops_a_figures_run():
    assert run_rtl_tests.exit_status(True, 189, 1) == 1
    assert run_rtl_tests.exit_status(True, 1, 1) == 1


def test_plain_run_fails_on_any_check():
    assert run_rtl_tests.exit_status(False, 188, 0) == 1
    assert run_rtl_tests.exit_status(False, 0, 0) == 0


# THE BENCH ON SMALL FILES
# The first vector (every cell equal, 62 comparisons) takes about 0.3 s of Icarus.

@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("calibrate") / "tb_calibrate.vvp"
    error = run_rtl_tests.compile_bench(run_rtl_tests.TESTS / "tb_calibrate.sv", run_rtl_tests.RTL, image)
    assert error is None, error
    return image


def first_vector():
    return make_cal_vectors.render(make_cal_vectors.parse(COMMITTED.read_text())[:1])


def run_bench(image, path):
    passed, failed, reported, log = run_rtl_tests.run_image(image, (f"+vectors={path}",))
    return failed, run_rtl_tests.calibrate_failures(log, failed, 1), log


def test_bench_passes_the_model(bench_image, tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(first_vector())
    failed, failures, log = run_bench(bench_image, path)
    assert (failed, failures) == (0, 0), log
    assert run_rtl_tests.figure(log, "comparisons") == 62


@pytest.mark.parametrize("old, new", [
    ("pos 0 2 4", "pos 2 0 4"),                       # two cells swapped in the map
    ("comparisons 62", "comparisons 61"),             # one comparison fewer
])
def test_bench_counts_a_wrong_expectation(bench_image, tmp_path, old, new):
    path = tmp_path / "wrong.txt"
    path.write_text(damaged(first_vector(), old, new))
    failed, failures, log = run_bench(bench_image, path)
    assert failures == 1 and run_rtl_tests.figure(log, "map_failures") == 1, log


@pytest.mark.parametrize("name", ["word", "short", "no_end", "header", "empty"])
def test_bench_fails_on_a_garbled_file(bench_image, tmp_path, name):
    path = tmp_path / "garbled.txt"
    text = first_vector()
    if name == "no_end":
        text = damaged(text, "\nend\n", "\n")
    elif name != "empty":
        text = GARBLED[name](text)
    else:
        text = ""
    path.write_text(text)
    failed, failures, log = run_bench(bench_image, path)
    assert failed >= 1 and failures >= 1, log


def test_bench_fails_on_a_missing_file(bench_image, tmp_path):
    failed, failures, log = run_bench(bench_image, tmp_path / "absent.txt")
    assert failed >= 1 and failures >= 1, log
