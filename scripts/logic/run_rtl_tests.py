#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "verso_steer_pkg.sv", ROOT / "rtl" / "verso_steer_ctrl.sv"]
TESTS = ROOT / "tests" / "rtl"
VECTORS = ROOT / "tests" / "cases" / "cal_vectors.txt"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)
TIME_LIMIT_S = 600

# Benches that also run on the synthesised netlist. The divider bench reads
# internal registers, which the netlist does not keep by name.
NETLIST_BENCHES = ("tb_reset", "tb_decoder", "tb_pair", "tb_calibrate")

# The netlist is about 15 times slower in Icarus, so it calibrates only the
# first vectors: every cell equal, then the sorted array with test pins and a
# second cal_start during it.
CALIBRATE_BENCH = "tb_calibrate"
NETLIST_VECTORS = 2
MIN_VECTORS = 200

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_cal_vectors  # noqa: E402


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise RuntimeError(f"missing kit model {model}")
    return models


def figure(log, name):
    """The last value a log printed as `name = N`, or None."""
    found = re.findall(rf"^{name} = (\d+)$", log, re.MULTILINE)
    return int(found[-1]) if found else None


def calibrate_failures(log, failed, vectors):
    """Failures of one calibration run: its failed vectors and file checks, or 1 if it did not report.

    A run that printed no count, ran a different number of vectors or failed checks outside
    its vectors is never read as zero.
    """
    counts = [figure(log, name) for name in ("vectors", "map_failures", "file_failures")]
    if None in counts:
        return max(1, failed)
    done, maps, files = counts
    result = maps + files
    if done != vectors:
        result += 1
    if failed and result == 0:
        result = 1
    return result


def compile_bench(bench, design, image):
    """Compiles a testbench; returns the compiler's messages on a failure, else None."""
    # -l reads the kit file as a library, so only the cells that are used are elaborated.
    # The kit flops switch 1 ps after their clock.
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-I", str(TESTS),
               "-s", bench.stem, "-o", str(image)] + [str(path) for path in design] + [str(bench)]
    for model in kit_models():
        command += ["-l", str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        return f"compile failed:\n{compiled.stdout}{compiled.stderr}"
    return None


def run_image(image, plusargs=()):
    """Runs a compiled testbench: passed and failed checks, whether it printed its summary, and its log."""
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=TIME_LIMIT_S)
    log = ran.stdout + ran.stderr
    found = SUMMARY.findall(log)
    if not found:
        return 0, 1, False, f"no summary line (exit {ran.returncode}):\n{log}"
    passed, failed = (int(value) for value in found[-1])
    if ran.returncode != 0 and failed == 0:
        failed = 1
    return passed, failed, True, log


def run_test(bench, design, image, plusargs=()):
    error = compile_bench(bench, design, image)
    if error:
        return 0, 1, False, error
    return run_image(image, plusargs)


def main():
    parser = argparse.ArgumentParser(description="Compile and run the controller testbenches with Icarus.")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl" / "tests")
    parser.add_argument("--netlist", type=Path, help="also run the netlist benches on this synthesised netlist")
    parser.add_argument("--figures", action="store_true",
                        help="also print own_failures, failures and reset_unknowns as figures for a command bench")
    parser.add_argument("benches", nargs="*", help="testbench names, all of tests/rtl/tb_*.sv by default")
    args = parser.parse_args()

    args.build.mkdir(parents=True, exist_ok=True)
    benches = [TESTS / f"{name}.sv" for name in args.benches] or sorted(TESTS.glob("tb_*.sv"))
    if not benches:
        sys.exit("run_rtl_tests: no testbenches found")

    # A garbled vector file stops the bench's own reader too; this one also gives the count to expect.
    try:
        vector_count = len(make_cal_vectors.parse(VECTORS.read_text()))
        if vector_count < MIN_VECTORS:
            raise make_cal_vectors.VectorError(f"{vector_count} vectors, fewer than {MIN_VECTORS}")
        vector_error = None
    except (OSError, make_cal_vectors.VectorError) as error:
        vector_count, vector_error = 0, f"{VECTORS}: {error}"

    runs = [(bench.stem, bench, RTL, False) for bench in benches]
    if args.netlist:
        design = [RTL[0], args.netlist]
        runs += [(f"{bench.stem}_netlist", bench, design, True) for bench in benches if bench.stem in NETLIST_BENCHES]

    own_failed = total_passed = total_failed = 0
    unjudged = 0
    reset_unknowns = []
    failures = []
    calibration = {}
    for name, bench, design, netlist in runs:
        calibrating = bench.stem == CALIBRATE_BENCH
        plusargs = ()
        expected_vectors = vector_count
        if calibrating:
            plusargs = (f"+vectors={VECTORS}",)
            if netlist:
                plusargs += (f"+limit={NETLIST_VECTORS}",)
                expected_vectors = min(NETLIST_VECTORS, vector_count)
        missing = [path for path in [bench] + design if not path.is_file()]
        started = time.monotonic()
        if missing:
            passed, failed, reported, log = 0, 1, False, f"missing {missing[0]}"
        else:
            try:
                passed, failed, reported, log = run_test(bench, design, args.build / f"{name}.vvp", plusargs)
            except (OSError, RuntimeError, subprocess.TimeoutExpired) as error:
                passed, failed, reported, log = 0, 1, False, str(error)
        seconds = time.monotonic() - started
        (args.build / f"{name}.log").write_text(log)
        # A figures run leaves Icarus's FATAL lines in the log files, since signoff voids a run that prints one.
        if failed and args.figures:
            print(f"{name}: log in {args.build / (name + '.log')}")
        elif failed:
            print(log.rstrip())
        print(f"{name}: {passed} passed, {failed} failed, {seconds:.1f} s")

        if not reported:
            unjudged += 1
        elif not calibrating and bench.stem != "tb_reset":
            unjudged += failed

        if bench.stem == "tb_reset":
            # A reset run that printed no count is counted as unknown outputs.
            unknowns = figure(log, "reset_unknowns")
            reset_unknowns.append(1 if unknowns is None else unknowns)
        if calibrating:
            failures.append(calibrate_failures(log, failed, expected_vectors))
            if not netlist:
                calibration = {key: figure(log, key) for key in ("vectors", "comparisons", "cycles")}
                calibration["seconds"] = round(seconds, 1)
        else:
            own_failed += failed
            if not reported:
                failures.append(1)
        total_passed += passed
        total_failed += failed

    if vector_error:
        print(vector_error)
        failures.append(1)
        total_failed += 1
        unjudged += 1

    if args.figures:
        if not reset_unknowns:
            reset_unknowns.append(1)
            total_failed += 1
        if not failures:
            failures.append(1)
            total_failed += 1
        # own_failures: checks against the benches' own reference functions; failures: against the model.
        print(f"own_failures = {own_failed}")
        print(f"failures = {sum(failures)}")
        print(f"reset_unknowns = {max(reset_unknowns)}")
        for name, value in calibration.items():
            if value is not None:
                print(f"calibration_{name} = {value}")
    print(f"{total_passed} passed, {total_failed} failed")
    sys.exit(exit_status(args.figures, total_failed, unjudged))


def exit_status(figures, failed, unjudged):
    """1 on any failed check, except that a figures run leaves to its rows the failed vectors and
    unknown reset outputs that it printed as figures."""
    if figures:
        return 1 if unjudged else 0
    return 1 if failed else 0


if __name__ == "__main__":
    main()
