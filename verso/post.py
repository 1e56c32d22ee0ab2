import math
import os
import sys
from pathlib import Path

from verso.measure import MeasurementError, falling_edges
from verso.waves import WaveformError, read_wrdata


class PostError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set, so there is no run folder to read")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def run_file(name):
    path = Path(name)
    return path if path.is_absolute() else run_dir() / path


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise PostError("SIGNOFF_VDD is not set")
    try:
        volts = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 0 < volts < 10:
        raise PostError(f"SIGNOFF_VDD = {text} is not a supply voltage")
    return volts


def nanoseconds(text):
    return float(text) * 1e-9


def output_record(name, volts):
    """Time, the differential output v(outp) - v(outn) and the falling clk edges of a bench's record."""
    waves = read_wrdata(run_file(name))
    signal = waves.column("v(outp)") - waves.column("v(outn)")
    edges = falling_edges(waves.time, waves.column("v(clk)"), volts)
    return waves, signal, edges


def figure(name, value):
    if not math.isfinite(value):
        raise PostError(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def settling_figures(up, down, worst, band_mv, window, start, limit):
    """settle_up_ns, settle_down_ns and settle_ns, each with a note when it is 0 or the window.

    window is how long after start ("launch") the exit is sought ("one period"), and limit is what
    an unsettled figure then equals ("the period").
    """
    for name, label, result in (("settle_up_ns", "the up step", up),
                                ("settle_down_ns", "the down step", down),
                                ("settle_ns", "the worse step", worst)):
        figure(name, result.time * 1e9)
        if not result.settled:
            note(f"{label} is still outside +/-{band_mv:g} mV {window} after its {start}, "
                 f"so {name} is {limit} or more")
        elif result.time == 0:
            note(f"{label} stays inside +/-{band_mv:g} mV of its final value from the {start} on, "
                 f"so {name} is 0")


def run(main):
    """Run a post script's main and turn a known failure into one line and exit status 1."""
    try:
        main()
    except (PostError, MeasurementError, WaveformError) as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
