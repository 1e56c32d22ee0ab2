import math

import numpy as np
import pytest

import records
from records import VDD
from verso import blocks
from verso.measure import MeasurementError

# DRIVER RECORDS
CLKIN_FALLS = 7.05e-9 + 10e-9 * np.arange(-1, 7)
LAUNCH = CLKIN_FALLS[2]                 # falling edge 1 of the record, as in the deck
RELEASE = CLKIN_FALLS[4]                # edge that launches the code back to 0
RAMP = 0.2e-9
DRIVER_STOP = 60e-9


def ramp(time, start, low_to_high):
    rising = np.clip((time - start) / RAMP, 0, 1)
    return VDD * (rising if low_to_high else 1 - rising)


def gates(time, gp_fall, gn_rise, gn_fall, gp_rise):
    """gp0 falls and gn0 rises after the launch, then gn0 falls and gp0 rises after the release."""
    gp = np.where(time < gp_rise, ramp(time, gp_fall, False), ramp(time, gp_rise, True))
    gn = np.where(time < gn_fall, ramp(time, gn_rise, True), ramp(time, gn_fall, False))
    return gp, gn


def write_driver(folder, first=0.36, second=0.21, delay=0.5e-9, dips=(), drop=(), early=None,
                 leakage=21.6e-9, kicks=()):
    """Driver record whose gates cross at first and second (as a fraction 0.9 * (1 - lag / RAMP))."""
    gp_fall = (LAUNCH if early is None else early) + delay - RAMP / 2
    first_lag = (1 - first / 0.9) * RAMP
    second_lag = (1 - second / 0.9) * RAMP
    gn_fall = RELEASE + delay
    moments = [gp_fall, gp_fall + first_lag, gn_fall, gn_fall + second_lag]
    breakpoints = [*records.clock_corners(CLKIN_FALLS)[0]]
    for moment in moments:
        breakpoints += [moment, moment + RAMP]
    for centre, half_width, _ in dips:
        breakpoints += [centre - half_width, centre, centre + half_width]
    time = records.grid(DRIVER_STOP, 2e-12, 20e-12, np.sort(breakpoints))
    gp, gn = gates(time, *moments)
    columns = {
        "time": time,
        "v(clkin)": records.clock(time, CLKIN_FALLS),
        "v(gp0)": gp,
        "v(gn0)": gn,
        "v(d0)": 1.6 - records.triangles(time, dips),
        "v(cala)": VDD - leakage * 10e3 - records.triangles(time, kicks),
        "v(vdda)": np.full_like(time, VDD),
    }
    for name in drop:
        del columns[name]
    return records.write_wrdata(folder / "driver.txt", columns)


# DRIVER
@pytest.mark.parametrize("first, second", [(0.36, 0.21), (0.21, 0.36)])
def test_post_driver_higher_crossing(tmp_path, first, second):
    write_driver(tmp_path, first, second)
    result, figures = records.run_post("post_driver.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["crossing_v"] == pytest.approx(0.36, abs=1e-4)
    assert figures["driver_delay_ns"] == pytest.approx(0.5, abs=1e-4)


def test_post_driver_lowest_drain_in_window(tmp_path):
    dips = [(10e-9, 0.2e-9, 0.8), (LAUNCH + 0.6e-9, 0.3e-9, 0.05), (45e-9, 0.2e-9, 0.5)]
    write_driver(tmp_path, dips=dips)
    result, figures = records.run_post("post_driver.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["drain_min_v"] == pytest.approx(1.55, abs=1e-6)


def test_post_driver_early_gate_is_negative(tmp_path):
    write_driver(tmp_path, early=LAUNCH - 3.5e-9)
    result, figures = records.run_post("post_driver.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["driver_delay_ns"] == pytest.approx(-3.0, abs=1e-4)


def test_post_driver_rising_edge_launch(tmp_path):
    write_driver(tmp_path, early=LAUNCH + 5e-9)
    result, figures = records.run_post("post_driver.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["driver_delay_ns"] == pytest.approx(5.5, abs=1e-4)


def test_post_driver_one_crossing(tmp_path):
    write_driver(tmp_path)
    result, figures = records.run_post("post_driver.py", tmp_path, "--window-ns", 30, 40)
    assert result.returncode == 1
    assert "the gates cross 1 times after 30.0000 ns, 2 expected" in result.stderr
    assert "crossing_v" not in figures


@pytest.mark.parametrize("leakage", [21.6e-9, 2.7e-9])
def test_post_driver_cal_leakage(tmp_path, leakage):
    write_driver(tmp_path, leakage=leakage, kicks=[(10e-9, 0.5e-9, 0.1)])
    result, figures = records.run_post("post_driver.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cal_leak_na"] == pytest.approx(leakage * 1e9, rel=1e-4)


@pytest.mark.parametrize("column", ["v(clkin)", "v(gn0)", "v(d0)", "v(cala)", "v(vdda)"])
def test_post_driver_missing_column(tmp_path, column):
    write_driver(tmp_path, drop=[column])
    result, _ = records.run_post("post_driver.py", tmp_path)
    assert result.returncode == 1
    assert f"no column '{column}'" in result.stderr


def test_post_driver_missing_file(tmp_path):
    result, figures = records.run_post("post_driver.py", tmp_path)
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr and not figures


def test_gate_crossings_both_directions():
    time = np.linspace(0, DRIVER_STOP, 30001)
    gp, gn = gates(time, 20e-9, 20.1e-9, 40e-9, 40.15e-9)
    levels = blocks.gate_crossings(time, gp, gn, 14e-9)
    assert levels == pytest.approx([0.45, 0.225], abs=1e-9)


# PREAMP RECORDS
OPERATING_POINT = {
    "v(cala)": 1.4865, "v(calb)": 1.4865, "v(xcomp.prep)": 1.2626, "v(xcomp.pren)": 1.2426,
    "v(xcomp.ptail)": 0.7329, "i(vssc)": 29.491e-6, "v(q)": 0.002,
}
TAIL_BRANCH = {                         # name: (model, vds, vdsat); xmirc has the least margin
    "xmir_a": ("nfet_01v8", 0.331, 0.187), "xmir_b": ("nfet_01v8", 0.331, 0.187),
    "xmirc": ("nfet_01v8", 0.270, 0.157), "xpd": ("pfet_01v8_lvt", 0.832, 0.324),
    "xpo": ("pfet_01v8_lvt", 0.851, 0.324), "xtail": ("nfet_01v8", 0.945, 0.291),
}


def tail_branch_point(branch=TAIL_BRANCH):
    values = {}
    for name, (model, vds, vdsat) in branch.items():
        values[f"@m.{name}_copy.msky130_fd_pr__{model}[vds]"] = vds
        values[f"@m.{name}_copy.msky130_fd_pr__{model}[vdsat]"] = vdsat
    return values


def write_values(path, values):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))
    return path


def write_ac(path, gain, out_pole, line_pole, start=1e3, stop=1e9, per_decade=20):
    """ac sweep of cal lines with a single pole and a preamp with its own single pole."""
    count = int(round(per_decade * math.log10(stop / start))) + 1
    frequency = np.logspace(math.log10(start), math.log10(stop), count)
    line = 2e-3 / (1 + 1j * frequency / line_pole)
    output = gain * line / (1 + 1j * frequency / out_pole)
    nodes = {"v(cala)": -line / 2, "v(calb)": line / 2, "v(xcomp.prep)": 1.25 + output / 2,
             "v(xcomp.pren)": 1.25 - output / 2}
    columns = {"frequency": frequency}
    for node, value in nodes.items():
        columns[f"real({node})"] = np.real(value)
        columns[f"imag({node})"] = np.imag(value)
    return records.write_wrdata(path, columns)


STEP_AT = 20e-9
TRAN_STOP = 1300e-9


def settling_wave(time, size, tau, start=STEP_AT):
    return size * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def write_tran(path, out_tau=20e-9, cal_tau=16e-9, out_size=20e-3, cal_size=2e-3):
    time = records.grid(TRAN_STOP, 0.1e-9, 0.3e-9, [STEP_AT])
    output = settling_wave(time, out_size, out_tau)
    line = settling_wave(time, cal_size, cal_tau)
    return records.write_wrdata(path, {
        "time": time, "v(cala)": 1.4865 - line / 2, "v(calb)": 1.4865 + line / 2,
        "v(xcomp.prep)": 1.25 + output / 2, "v(xcomp.pren)": 1.25 - output / 2,
    }, digits=12)


def preamp_run(folder, op=OPERATING_POINT, branch=TAIL_BRANCH, **ac):
    write_values(folder / "preamp_op.txt", op)
    write_values(folder / "tail_branch_op.txt", tail_branch_point(branch))
    write_ac(folder / "preamp_ac.txt", **{"gain": 10.3, "out_pole": 10e6, "line_pole": 14.5e6, **ac})
    write_tran(folder / "preamp_tran.txt")


# PREAMP
@pytest.mark.parametrize("out_pole, line_pole", [(10e6, 14.5e6), (14.5e6, 10e6)])
def test_post_comp_preamp(tmp_path, out_pole, line_pole):
    preamp_run(tmp_path, out_pole=out_pole, line_pole=line_pole)
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["cal_v"] == pytest.approx(1.4865)
    assert figures["pre_cm_v"] == pytest.approx(1.2526)
    assert figures["pair_vds_v"] == pytest.approx(0.5197)
    assert figures["tail_vds_v"] == pytest.approx(0.7329)
    assert figures["tail_ua"] == pytest.approx(29.491)
    assert figures["tail_margin_mv"] == pytest.approx(113.0)
    assert figures["gain"] == pytest.approx(10.3, rel=1e-6)
    assert figures["bw_hz"] == pytest.approx(out_pole, rel=5e-3)
    assert figures["cal_bw_hz"] == pytest.approx(line_pole, rel=5e-3)
    assert figures["settle_ns"] == pytest.approx(20 * math.log(1e4), abs=0.05)
    assert figures["cal_settle_ns"] == pytest.approx(16 * math.log(1e4), abs=0.05)


def test_corner_frequency_linear_in_frequency():
    frequency = np.array([1e3, 1e6, 2e6])
    magnitude = np.array([1.0, 1.0, 0.5])
    edge = 1e6 + (1 - 1 / math.sqrt(2)) / 0.5 * 1e6
    assert blocks.corner_frequency(frequency, magnitude) == pytest.approx(edge)


def test_corner_frequency_missing():
    with pytest.raises(MeasurementError, match="never falls 3 dB"):
        blocks.corner_frequency(np.array([1e3, 1e4, 1e5]), np.array([1.0, 0.9, 0.8]))


def test_relative_settling_known_tau():
    time = np.linspace(0, TRAN_STOP, 130001)
    values = settling_wave(time, -5e-3, 30e-9)
    result = blocks.relative_settling(time, values, STEP_AT, 19e-9, (1200e-9, 1300e-9))
    assert result == pytest.approx(30e-9 * math.log(1e4), abs=20e-12)


def test_relative_settling_counts_the_last_entry():
    time = np.linspace(0, TRAN_STOP, 130001)
    values = settling_wave(time, 20e-3, 10e-9) + records.triangles(time, [(500e-9, 1e-9, 1e-4)])
    result = blocks.relative_settling(time, values, STEP_AT, 19e-9, (1200e-9, 1300e-9))
    assert result == pytest.approx(500e-9 + 1e-9 * (1 - 2e-6 / 1e-4) - STEP_AT, abs=10e-12)


def test_relative_settling_no_step():
    time = np.linspace(0, TRAN_STOP, 1301)
    with pytest.raises(MeasurementError, match="no step seen"):
        blocks.relative_settling(time, np.zeros_like(time), STEP_AT, 19e-9, (1200e-9, 1300e-9))


def test_relative_settling_not_settled_at_end():
    time = np.linspace(0, TRAN_STOP, 13001)
    values = settling_wave(time, 20e-3, 300e-9)
    with pytest.raises(MeasurementError, match="at the end of the record"):
        blocks.relative_settling(time, values, STEP_AT, 19e-9, (1200e-9, 1300e-9))


def test_post_comp_preamp_missing_operating_point(tmp_path):
    op = dict(OPERATING_POINT)
    del op["v(xcomp.ptail)"]
    preamp_run(tmp_path, op=op)
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 1
    assert "missing v(xcomp.ptail)" in result.stderr and not figures


@pytest.mark.parametrize("level, fails", [(0.002, False), (1.795, False), (0.78, True), (0.2, True), (1.6, True)])
def test_post_comp_preamp_latch_between_states(tmp_path, level, fails):
    preamp_run(tmp_path, op={**OPERATING_POINT, "v(q)": level})
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    if fails:
        assert result.returncode == 1
        assert "between the latch's states" in result.stderr and "tail_ua" not in figures
    else:
        assert result.returncode == 0, result.stderr
        assert figures["tail_ua"] == pytest.approx(29.491)


def test_post_comp_preamp_garbled_operating_point(tmp_path):
    preamp_run(tmp_path)
    path = tmp_path / "preamp_op.txt"
    path.write_text(path.read_text().replace("v(xcomp.prep) =", "v(xcomp.prep)"))
    result, _ = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 1
    assert "not a 'name = number' line" in result.stderr


def test_post_comp_preamp_missing_sweep(tmp_path):
    preamp_run(tmp_path)
    (tmp_path / "preamp_ac.txt").unlink()
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 1
    assert "no such waveform file" in result.stderr
    assert "gain" not in figures and "tail_ua" in figures


@pytest.mark.parametrize("mirror_vds, worst, margin", [(0.20, "xmir_b", 13.0), (0.35, "xmirc", 113.0)])
def test_post_comp_preamp_tail_margin(tmp_path, mirror_vds, worst, margin):
    branch = {**TAIL_BRANCH, "xmir_b": ("nfet_01v8", mirror_vds, 0.187)}
    preamp_run(tmp_path, branch=branch)
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tail_margin_mv"] == pytest.approx(margin)
    assert f"that of {worst}" in result.stdout


@pytest.mark.parametrize("device", sorted(TAIL_BRANCH))
def test_post_comp_preamp_reads_every_copy(tmp_path, device):
    model, _, vdsat = TAIL_BRANCH[device]
    preamp_run(tmp_path, branch={**TAIL_BRANCH, device: (model, vdsat + 0.010, vdsat)})
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tail_margin_mv"] == pytest.approx(10.0)
    assert f"that of {device}\n" in result.stdout


def test_post_comp_preamp_tail_branch_missing(tmp_path):
    preamp_run(tmp_path)
    (tmp_path / "tail_branch_op.txt").unlink()
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 1
    assert "no such tail branch operating point file" in result.stderr
    assert "tail_margin_mv" not in figures


def test_post_comp_preamp_tail_branch_garbled(tmp_path):
    preamp_run(tmp_path)
    path = tmp_path / "tail_branch_op.txt"
    path.write_text(path.read_text().replace("xpd_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat] =", "xpd vdsat"))
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 1
    assert "not a 'name = number' line" in result.stderr
    assert "tail_margin_mv" not in figures


def test_post_comp_preamp_tail_branch_value_missing(tmp_path):
    preamp_run(tmp_path)
    path = tmp_path / "tail_branch_op.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("@m.xtail_copy") or "[vds]" in line))
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 1
    assert "missing @m.xtail_copy.msky130_fd_pr__nfet_01v8[vdsat]" in result.stderr
    assert "tail_margin_mv" not in figures


def test_post_comp_preamp_tail_branch_device_names_refused(tmp_path):
    preamp_run(tmp_path)
    path = tmp_path / "tail_branch_op.txt"
    path.write_text(path.read_text().replace("_copy.", ".").replace("@m.", "@m.xbias."))
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    assert result.returncode == 1
    assert "missing @m.xmir_a_copy" in result.stderr and "tail_margin_mv" not in figures


@pytest.mark.parametrize("device, vds, vdsat, margin", [
    ("xmirc", 0.157, 0.270, -113.0),          # Vds and Vdsat swapped
    ("xmirc", 0.135, 0.0785, 56.5),           # both halved
    ("xpo", -0.851, 0.324, None),             # opposite signs
])
def test_post_comp_preamp_tail_margin_scale_and_order(tmp_path, device, vds, vdsat, margin):
    branch = {**TAIL_BRANCH, device: (TAIL_BRANCH[device][0], vds, vdsat)}
    preamp_run(tmp_path, branch=branch)
    result, figures = records.run_post("post_comp_preamp.py", tmp_path)
    if margin is None:
        assert result.returncode == 1
        assert "conducts backwards" in result.stderr and "tail_margin_mv" not in figures
    else:
        assert result.returncode == 0, result.stderr
        assert figures["tail_margin_mv"] == pytest.approx(margin)


# PREAMP DECK
def spice_cards(path):
    """Element and dot lines of a SPICE file as lists of lower-case words, remarks dropped."""
    cards = []
    for line in path.read_text().lower().splitlines():
        words = line.split("$")[0].split()
        if words and not words[0].startswith("*"):
            cards.append(words)
    return cards


def test_comp_preamp_copies_follow_bias_gen():
    cell = spice_cards(records.ROOT / "cells/bias_gen.spice")
    deck = spice_cards(records.ROOT / "benches/comp_preamp.sp")
    ports = next(card for card in cell if card[0] == ".subckt")[2:]
    devices = {card[0]: card[1:] for card in cell if card[0] in TAIL_BRANCH}
    hookup = next(card for card in deck if card[0] == "xbias")
    assert hookup[-1] == "bias_gen"
    port_of = dict(zip(hookup[1:-1], ports))
    followers = {card[1]: card[2:] for card in deck if card[0].startswith("e")}

    def net_in_bias_gen(net):
        if net == "0":
            return port_of[net]
        assert net in followers, f"{net} is not held by a voltage follower"
        negative, control, control_negative, gain = followers[net]
        assert (negative, control_negative, float(gain)) == ("0", "0", 1.0)
        return control.removeprefix("xbias.") if control.startswith("xbias.") else port_of[control]

    assert sorted(devices) == sorted(TAIL_BRANCH)
    for name, (model, _, _) in TAIL_BRANCH.items():
        copy = next(card for card in deck if card[0] == f"{name}_copy")
        assert [net_in_bias_gen(net) for net in copy[1:5]] == devices[name][:4], name
        assert copy[5] == devices[name][4] == f"sky130_fd_pr__{model}", name
        assert sorted(copy[6:]) == sorted(devices[name][5:]), name


def test_comp_preamp_prints_every_copy():
    deck = spice_cards(records.ROOT / "benches/comp_preamp.sp")
    printed = next(card for card in deck if card[0] == "print" and card[-1] == "tail_branch_op.txt")
    assert printed[-2] == ">"
    assert sorted(printed[1:-2]) == sorted(key.lower() for key in tail_branch_point())


def test_bias_gen_tail_branch_is_the_listed_devices():
    lines = (records.ROOT / "cells/bias_gen.spice").read_text().splitlines()
    start = lines.index("* TAIL BIAS BRANCH") + 1
    end = next(k for k in range(start, len(lines)) if not lines[k].strip())
    assert sorted(line.split()[0] for line in lines[start:end]) == sorted(TAIL_BRANCH)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_saturation_margin_picks_the_least(order):
    points = {"a": (0.40, 0.20), "b": (0.30, 0.22)}
    margin, device = blocks.saturation_margin({name: points[name] for name in order})
    assert (margin, device) == (pytest.approx(0.08), "b")


def test_saturation_margin_either_sign():
    margin, device = blocks.saturation_margin({"n": (0.50, 0.20), "p": (-0.30, -0.25)})
    assert (margin, device) == (pytest.approx(0.05), "p")


def test_saturation_margin_triode_is_negative():
    margin, _ = blocks.saturation_margin({"xmirc": (0.068, 0.219)})
    assert margin == pytest.approx(-0.151)


@pytest.mark.parametrize("points, message", [
    ({}, "no devices"),
    ({"x": (0.3, -0.2)}, "conducts backwards"),
    ({"x": (float("nan"), 0.2)}, "not both numbers"),
])
def test_saturation_margin_bad_input(points, message):
    with pytest.raises(MeasurementError, match=message):
        blocks.saturation_margin(points)


# COMPARATOR RECORDS
PERIOD = 160e-9
EXPECT = (1, 1, 0, 0, 1, 1)
RESOLVE_STOP = 6 * PERIOD + 60e-9
Q_EDGE = 0.1e-9
SUPPLY_CURRENT = 93.4775e-6
CAL_LEVEL = 1.4865


def write_resolve(folder, fall=1.8e-9, rise=1.7e-9, first=1.5e-9, glitch=None, late=None,
                  winner_dips=((1, 0.85), (3, 0.95)), drop=()):
    """Comparator record: clk rises at every multiple of the period, q follows EXPECT.

    winner_dips gives (decision, level) for a dip of the winning latch node after that edge.
    """
    rises = PERIOD * np.arange(1, 7)
    clock_rises = PERIOD * np.arange(0, 8)
    q_moves = [(rises[0] + first, 1), (rises[2] + (late or fall), 0), (rises[4] + rise, 1)]
    breakpoints = [*records.clock_corners(clock_rises)[0]]
    for moment, _ in q_moves:
        breakpoints += [moment, moment + Q_EDGE]
    dips = [(rises[number - 1] + 1e-9, 0.5e-9, VDD - level) for number, level in winner_dips]
    for centre, half_width, _ in dips:
        breakpoints += [centre - half_width, centre, centre + half_width]
    if glitch:
        breakpoints += [glitch[0] - 0.5e-9, glitch[0], glitch[0] + 0.5e-9]
    time = records.grid(RESOLVE_STOP, 20e-12, 0.5e-9, np.sort(breakpoints))

    clock = VDD - records.clock(time, clock_rises)
    q = np.zeros_like(time)
    for moment, level in q_moves:
        q = np.where(time >= moment, np.interp(time, [moment, moment + Q_EDGE],
                                               [VDD - VDD * level, VDD * level]), q)
    if glitch:
        q -= records.triangles(time, [(glitch[0], 0.5e-9, glitch[1])])
    period = np.searchsorted(rises, time, side="right") - 1
    started = period >= 0
    decided = np.array(EXPECT)[period.clip(0)] == 1
    winner = {"v(xcomp.xp)": np.where(started & ~decided, 0.0, VDD),
              "v(xcomp.xn)": np.where(started & decided, 0.0, VDD)}
    for (number, _), dip in zip(winner_dips, dips):
        node = "v(xcomp.xp)" if EXPECT[number - 1] else "v(xcomp.xn)"
        winner[node] = winner[node] - records.triangles(time, [dip])
    columns = {
        "time": time, "v(vdda)": np.full_like(time, VDD), "v(clk)": clock, "v(q)": q,
        "v(cala)": np.full_like(time, CAL_LEVEL), "v(calb)": np.full_like(time, CAL_LEVEL),
        "i(vddc)": np.full_like(time, -SUPPLY_CURRENT), **winner,
    }
    for name in drop:
        del columns[name]
    return records.write_wrdata(folder / "resolve.txt", columns)


# COMPARATOR
@pytest.mark.parametrize("fall, rise, worse", [
    (1.8e-9, 1.7e-9, "q_fall_ns"),
    (1.7e-9, 1.8e-9, "q_rise_ns"),
])
def test_post_comp_resolve(tmp_path, fall, rise, worse):
    write_resolve(tmp_path, fall, rise)
    result, figures = records.run_post("post_comp_resolve.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["decisions_ok"] == 1
    assert figures["q_fall_ns"] == pytest.approx(fall * 1e9 + 0.05, abs=2e-3)
    assert figures["q_rise_ns"] == pytest.approx(rise * 1e9 + 0.05, abs=2e-3)
    assert figures["resolve_ns"] == figures[worse]
    expected_power = VDD * (SUPPLY_CURRENT - 62.5e-6 - 2 * CAL_LEVEL / 10e6)
    assert figures["power_uw"] == pytest.approx(expected_power * 1e6, rel=1e-6)


@pytest.mark.parametrize("dips", [((1, 0.85), (3, 0.95)), ((1, 0.95), (3, 0.85))])
def test_post_comp_resolve_lowest_winner(tmp_path, dips):
    write_resolve(tmp_path, winner_dips=dips)
    result, figures = records.run_post("post_comp_resolve.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["winner_dip_v"] == pytest.approx(0.85, abs=1e-6)


def test_post_comp_resolve_late_decision(tmp_path):
    write_resolve(tmp_path, late=35e-9)
    result, figures = records.run_post("post_comp_resolve.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["decisions_ok"] == 0
    assert "decision 3 reads 1.8 V, 0 expected" in result.stdout
    assert figures["resolve_ns"] == pytest.approx(35.05, abs=2e-3)


def test_post_comp_resolve_glitch_on_repeat(tmp_path):
    write_resolve(tmp_path, glitch=(2 * PERIOD + 1e-9, 0.8))
    result, figures = records.run_post("post_comp_resolve.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["decisions_ok"] == 0
    assert "q leaves its level before decision 2" in result.stdout


def test_post_comp_resolve_other_pattern(tmp_path):
    write_resolve(tmp_path)
    result, figures = records.run_post("post_comp_resolve.py", tmp_path, "--expect", "110010")
    assert result.returncode == 1
    assert figures["decisions_ok"] == 0
    assert "decision 6 reads 1.8 V, 0 expected" in result.stdout
    assert "q at decision 6 never falls through 0.9 V" in result.stderr


def test_post_comp_resolve_q_never_falls(tmp_path):
    write_resolve(tmp_path)
    result, figures = records.run_post("post_comp_resolve.py", tmp_path, "--expect", "111111")
    assert result.returncode == 1
    assert "must change q both ways" in result.stderr
    assert figures["decisions_ok"] == 0


@pytest.mark.parametrize("column", ["v(clk)", "i(vddc)", "v(xcomp.xn)"])
def test_post_comp_resolve_missing_column(tmp_path, column):
    write_resolve(tmp_path, drop=[column])
    result, _ = records.run_post("post_comp_resolve.py", tmp_path)
    assert result.returncode == 1
    assert f"no column '{column}'" in result.stderr


def test_comparator_decisions_too_few_edges():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError, match="6 evaluating clock edges are needed, the record has 2"):
        blocks.comparator_decisions(time, np.zeros_like(time), VDD, [160e-9, 320e-9], EXPECT)


# NOISE RECORDS
# The comparator's devices make 668.3 uV at the output, the two cells and the deck's load
# 515.5 uV, 844 uV in all. The suffixed lines are parts of a device's total and must not count.
NOISE_TOTALS = {
    "onoise_total": 844.0e-6,
    "onoise_total_r.xcomp.xra.x0.rbody": 400.0e-6,
    "onoise_total_r.xcomp.xra.x0.rbody_thermal": 399.0e-6,
    "onoise_total_r.xcomp.xrb.x0.rbody": 300.0e-6,
    "onoise_total.m.xcomp.xpm1.msky130_fd_pr__nfet_01v8": 432.0e-6,
    "onoise_total.m.xcomp.xpm2.msky130_fd_pr__nfet_01v8": 0.0,
    "onoise_total_r.xcomp.xpr1.x0.rbody": 100.0e-6,
    "onoise_total.m.xcella.xsa.msky130_fd_pr__nfet_01v8": 400.0e-6,
    "onoise_total.m.xcella.xsa.msky130_fd_pr__nfet_01v8.1overf": 390.0e-6,
    "onoise_total.m.xcellb.xsa.msky130_fd_pr__nfet_01v8": 300.0e-6,
    "onoise_total_rlp": 125.347e-6,
    "onoise_total_rlp_thermal": 125.347e-6,
}
COMPARATOR_POWER = 400.0e-6 ** 2 + 300.0e-6 ** 2 + 432.0e-6 ** 2 + 100.0e-6 ** 2


NOISE_NETLIST = """* cells of the run
.subckt comparator cala calb comp_clk q vtail vdda vss
xra cala vdda vss sky130_fd_pr__res_high_po_2p85 l=86.4
xrb calb vdda vss sky130_fd_pr__res_high_po_2p85 l=86.4
xpm1 pren calb ptail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8
xpm2 prep cala ptail vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8
xpr1 pren vdda vss sky130_fd_pr__res_high_po_1p41 l=160
.ends
"""

# an extraction: renumbered devices, split fingers, a shorted dummy, a continued line and a
# device of another cell on nets of the same names
EXTRACTED_NETLIST = """* extracted
.subckt comparator cala calb comp_clk q vtail vdda vss
X3 prep cala ptail vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=2
X7 pren calb ptail vss sky130_fd_pr__nfet_01v8 w=6 l=2
X9 prep cala
+ ptail vss sky130_fd_pr__nfet_01v8 w=6 l=2
X19 pren net_9 vss sky130_fd_pr__res_high_po_1p41 l=80
X43 vdda cala vss sky130_fd_pr__res_high_po_2p85 l=86.4
X46 vss vss vss sky130_fd_pr__res_high_po_2p85 l=86.4
X59 vdda calb vss sky130_fd_pr__res_high_po_2p85 l=86.4
.ends comparator
.subckt bias_gen iref vbn vbc vtail vdda vss
X1 cala calb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 cala vdda vss sky130_fd_pr__res_high_po_2p85 l=10
.ends bias_gen
"""


def noise_run(folder, totals=NOISE_TOTALS, gain=10.3, netlist=NOISE_NETLIST):
    write_ac(folder / "noise_ac.txt", gain, 10e6, 1e9, start=1, stop=1e9, per_decade=10)
    write_values(folder / "noise_totals.txt", totals)
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)


def test_noise_sources_of_the_schematic():
    cal_load, pair = blocks.comparator_noise_sources(NOISE_NETLIST)
    assert cal_load == ["onoise_total_r.xcomp.xra.x0.rbody", "onoise_total_r.xcomp.xrb.x0.rbody"]
    assert pair == ["onoise_total.m.xcomp.xpm2.msky130_fd_pr__nfet_01v8",
                    "onoise_total.m.xcomp.xpm1.msky130_fd_pr__nfet_01v8"]


def test_noise_sources_of_an_extraction():
    cal_load, pair = blocks.comparator_noise_sources(EXTRACTED_NETLIST)
    assert cal_load == ["onoise_total_r.xcomp.x43.x0.rbody", "onoise_total_r.xcomp.x59.x0.rbody"]
    assert pair == ["onoise_total.m.xcomp.x3.msky130_fd_pr__nfet_01v8",
                    "onoise_total.m.xcomp.x9.msky130_fd_pr__nfet_01v8",
                    "onoise_total.m.xcomp.x7.msky130_fd_pr__nfet_01v8"]


def test_noise_sources_need_the_comparator_and_both_lines():
    with pytest.raises(MeasurementError, match="no comparator subcircuit"):
        blocks.comparator_noise_sources(EXTRACTED_NETLIST.replace(".subckt comparator", ".subckt other"))
    with pytest.raises(MeasurementError, match="no cal load on calb"):
        blocks.comparator_noise_sources(EXTRACTED_NETLIST.replace("X59 vdda calb", "X59 vdda net_3"))
    with pytest.raises(MeasurementError, match="no preamp pair device on calb"):
        blocks.comparator_noise_sources(EXTRACTED_NETLIST.replace("X7 pren calb", "X7 pren net_4"))


# NOISE
def test_post_noise(tmp_path):
    noise_run(tmp_path)
    result, figures = records.run_post("post_noise.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["gain"] == pytest.approx(10.3, rel=1e-6)
    assert figures["output_uv"] == pytest.approx(844.0)
    assert figures["input_uv"] == pytest.approx(COMPARATOR_POWER ** 0.5 * 1e6 / 10.3, rel=1e-5)
    assert figures["input_total_uv"] == pytest.approx(844.0 / 10.3, rel=1e-6)
    assert figures["input_cells_uv"] == pytest.approx((844.0e-6 ** 2 - COMPARATOR_POWER) ** 0.5 * 1e6 / 10.3,
                                                      rel=1e-5)
    assert figures["cal_load_pct"] == pytest.approx(100 * (400e-6 ** 2 + 300e-6 ** 2) / COMPARATOR_POWER, rel=1e-5)
    assert figures["pair_pct"] == pytest.approx(100 * 432e-6 ** 2 / COMPARATOR_POWER, rel=1e-5)
    assert figures["bw_hz"] == pytest.approx(10e6, rel=1e-2)
    assert "note: input_uv and input_total_uv are .noise estimates" in result.stdout


def test_post_noise_silent_cal_load(tmp_path):
    totals = dict(NOISE_TOTALS)
    totals["onoise_total_r.xcomp.xra.x0.rbody"] = 0.0
    totals["onoise_total_r.xcomp.xrb.x0.rbody"] = 40e-6
    comparator = COMPARATOR_POWER - 400e-6 ** 2 - 300e-6 ** 2 + 40e-6 ** 2
    totals["onoise_total"] = (844.0e-6 ** 2 - COMPARATOR_POWER + comparator) ** 0.5
    noise_run(tmp_path, totals)
    result, figures = records.run_post("post_noise.py", tmp_path)
    assert result.returncode == 1
    assert "cal_load resistors make 0.807% of the comparator's output noise" in result.stderr
    assert "input_uv" not in figures
    assert figures["cal_load_pct"] == pytest.approx(100 * 40e-6 ** 2 / comparator, rel=1e-5)


def test_post_noise_unread_source(tmp_path):
    totals = dict(NOISE_TOTALS)
    del totals["onoise_total.m.xcellb.xsa.msky130_fd_pr__nfet_01v8"]
    noise_run(tmp_path, totals)
    result, figures = records.run_post("post_noise.py", tmp_path)
    assert result.returncode == 1
    assert "add up to 87.4% of the output noise power" in result.stderr
    assert "input_uv" not in figures


def test_noise_by_block():
    powers = blocks.noise_by_block(NOISE_TOTALS)
    assert powers == {"xcomp": pytest.approx(COMPARATOR_POWER), "xcella": pytest.approx(400e-6 ** 2),
                      "xcellb": pytest.approx(300e-6 ** 2), "deck": pytest.approx(125.347e-6 ** 2)}
    with pytest.raises(MeasurementError, match="no onoise_total"):
        blocks.noise_by_block({name: value for name, value in NOISE_TOTALS.items() if name != "onoise_total"})


def test_post_noise_missing_total(tmp_path):
    totals = dict(NOISE_TOTALS)
    del totals["onoise_total_r.xcomp.xrb.x0.rbody"]
    noise_run(tmp_path, totals)
    result, figures = records.run_post("post_noise.py", tmp_path)
    assert result.returncode == 1
    assert "missing onoise_total_r.xcomp.xrb.x0.rbody" in result.stderr
    assert "input_uv" not in figures


def test_post_noise_missing_netlist(tmp_path):
    noise_run(tmp_path, netlist=None)
    result, figures = records.run_post("post_noise.py", tmp_path)
    assert result.returncode == 1
    assert "no netlist to name the noise sources" in result.stderr
    assert "input_uv" not in figures


def test_post_noise_garbled_total(tmp_path):
    noise_run(tmp_path)
    path = tmp_path / "noise_totals.txt"
    path.write_text(path.read_text().replace("8.44", "8,44"))
    result, figures = records.run_post("post_noise.py", tmp_path)
    assert result.returncode == 1
    assert "not a number: '8,44" in result.stderr and "input_uv" not in figures


def test_noise_shares_need_noise():
    with pytest.raises(MeasurementError, match="not a noise"):
        blocks.noise_shares(0.0, 10.0, [1e-6], [1e-6])
    with pytest.raises(MeasurementError, match="cannot be referred"):
        blocks.noise_shares(1e-3, 0.0, [1e-6], [1e-6])


# UNIT CELL RECORDS
UNIT = 31.25e-6


def unary_currents(deviation):
    """31 cells a deviation above the unit, 31 below and one on it: sample sigma = deviation."""
    return np.concatenate((np.full(31, UNIT + deviation), np.full(31, UNIT - deviation), [UNIT]))


def write_cells(folder, unary, binary=(0.25 * UNIT, 0.5 * UNIT), switch=1.0, drop=()):
    values = {"v(mm_switch)": switch}
    for cell, current in enumerate([*unary, *binary]):
        values[f"i(vd{cell})"] = current
    for name in drop:
        del values[name]
    return write_values(folder / "unit_cells.txt", values)


# UNIT CELLS
def test_post_unit_mismatch(tmp_path):
    order = np.random.default_rng(4).permutation(63)
    write_cells(tmp_path, unary_currents(0.02 * UNIT)[order])
    result, figures = records.run_post("post_unit_mismatch.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sigma_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["spread_pct"] == pytest.approx(4.0, rel=1e-6)
    assert figures["mean_ua"] == pytest.approx(31.25, rel=1e-6)
    assert figures["lsb1_units"] == pytest.approx(0.25, rel=1e-6)
    assert figures["lsb2_units"] == pytest.approx(0.5, rel=1e-6)


def test_post_unit_mismatch_nominal_run(tmp_path):
    write_cells(tmp_path, np.full(63, UNIT), switch=0.0)
    result, figures = records.run_post("post_unit_mismatch.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["sigma_pct"] == 0


def test_post_unit_mismatch_sampled_run_without_mismatch(tmp_path):
    write_cells(tmp_path, np.full(63, UNIT), switch=1.0)
    result, figures = records.run_post("post_unit_mismatch.py", tmp_path)
    assert result.returncode == 1
    assert "mismatch is switched on but the unary cells are equal" in result.stderr
    assert "sigma_pct" not in figures
    assert figures["mean_ua"] == pytest.approx(31.25)


@pytest.mark.parametrize("drop, message", [
    (["i(vd40)"], "missing i(vd40)"),
    (["v(mm_switch)"], "missing v(mm_switch)"),
])
def test_post_unit_mismatch_missing_value(tmp_path, drop, message):
    write_cells(tmp_path, unary_currents(0.02 * UNIT), drop=drop)
    result, figures = records.run_post("post_unit_mismatch.py", tmp_path)
    assert result.returncode == 1
    assert message in result.stderr and not figures


def test_post_unit_mismatch_extra_cell(tmp_path):
    write_cells(tmp_path, unary_currents(0.02 * UNIT), binary=(0.25 * UNIT, 0.5 * UNIT, UNIT))
    result, _ = records.run_post("post_unit_mismatch.py", tmp_path)
    assert result.returncode == 1
    assert "unknown key 'i(vd65)'" in result.stderr


def test_post_unit_mismatch_garbled(tmp_path):
    path = write_cells(tmp_path, unary_currents(0.02 * UNIT))
    path.write_text(path.read_text().replace("i(vd7) = ", "i(vd7) "))
    result, _ = records.run_post("post_unit_mismatch.py", tmp_path)
    assert result.returncode == 1
    assert "not a 'name = number' line" in result.stderr


def test_cell_statistics_reversed_current():
    currents = np.concatenate((unary_currents(0.02 * UNIT), [0.25 * UNIT, 0.5 * UNIT]))
    currents[5] = -UNIT
    with pytest.raises(MeasurementError, match="cell 5 carries -31.25 uA"):
        blocks.cell_statistics(currents)
