#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = [ROOT / "rtl" / "verso_steer_pkg.sv", ROOT / "rtl" / "verso_steer_ctrl.sv"]
TESTS = ROOT / "tests" / "rtl"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)

# Benches that also run on the synthesised netlist. The divider bench reads
# internal registers, which the netlist does not keep by name.
NETLIST_BENCHES = ("tb_reset", "tb_decoder", "tb_pair")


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


def run_test(bench, design, image):
    # -l reads the kit file as a library, so only the cells that are used are elaborated.
    # The kit flops switch 1 ps after their clock.
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.001", "-I", str(TESTS),
               "-s", bench.stem, "-o", str(image)] + [str(path) for path in design] + [str(bench)]
    for model in kit_models():
        command += ["-l", str(model)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        return 0, 1, f"compile failed:\n{compiled.stdout}{compiled.stderr}"

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    log = ran.stdout + ran.stderr
    found = SUMMARY.findall(log)
    if not found:
        return 0, 1, f"no summary line (exit {ran.returncode}):\n{log}"
    passed, failed = (int(value) for value in found[-1])
    if ran.returncode != 0 and failed == 0:
        failed = 1
    return passed, failed, log


def main():
    parser = argparse.ArgumentParser(description="Compile and run the controller testbenches with Icarus.")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "rtl" / "tests")
    parser.add_argument("--netlist", type=Path, help="also run the netlist benches on this synthesised netlist")
    parser.add_argument("--figures", action="store_true",
                        help="also print own_failures and reset_unknowns as figures for a command bench")
    parser.add_argument("benches", nargs="*", help="testbench names, all of tests/rtl/tb_*.sv by default")
    args = parser.parse_args()

    args.build.mkdir(parents=True, exist_ok=True)
    benches = [TESTS / f"{name}.sv" for name in args.benches] or sorted(TESTS.glob("tb_*.sv"))
    if not benches:
        sys.exit("run_rtl_tests: no testbenches found")

    runs = [(bench.stem, bench, RTL) for bench in benches]
    if args.netlist:
        design = [RTL[0], args.netlist]
        runs += [(f"{bench.stem}_netlist", bench, design) for bench in benches if bench.stem in NETLIST_BENCHES]

    total_passed = total_failed = 0
    reset_unknowns = []
    for name, bench, design in runs:
        missing = [path for path in [bench] + design if not path.is_file()]
        if missing:
            passed, failed, log = 0, 1, f"missing {missing[0]}"
        else:
            try:
                passed, failed, log = run_test(bench, design, args.build / f"{name}.vvp")
            except (OSError, RuntimeError, subprocess.TimeoutExpired) as error:
                passed, failed, log = 0, 1, str(error)
        (args.build / f"{name}.log").write_text(log)
        if failed:
            print(log.rstrip())
        print(f"{name}: {passed} passed, {failed} failed")
        found = re.findall(r"^reset_unknowns = (\d+)$", log, re.MULTILINE)
        if bench.stem == "tb_reset":
            # A reset run that printed no count is counted as unknown outputs.
            reset_unknowns.append(int(found[-1]) if found else 1)
        total_passed += passed
        total_failed += failed

    if args.figures:
        if not reset_unknowns:
            reset_unknowns.append(1)
            total_failed += 1
        # These benches check against their own reference functions, not the model's vectors.
        print(f"own_failures = {total_failed}")
        print(f"reset_unknowns = {max(reset_unknowns)}")
    print(f"{total_passed} passed, {total_failed} failed")
    sys.exit(1 if total_failed else 0)


if __name__ == "__main__":
    main()
