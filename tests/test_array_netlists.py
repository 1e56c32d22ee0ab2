import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_array_netlists", ROOT / "scripts" / "gen_array_netlists.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def sizes(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    width = float(re.search(r" w=([\d.]+)", line).group(1))
    length = float(re.search(r" l=([\d.]+)", line).group(1))
    return width, length


def test_committed_netlists_match_generator():
    assert (ROOT / "cells/array_core.spice").read_text() == generator.array_core()
    assert (ROOT / "cells/core_slice.spice").read_text() == generator.core_slice()
    assert (ROOT / "cells/driver_bank.spice").read_text() == generator.driver_bank()
    assert (ROOT / "cells/dac_top.spice").read_text() == generator.dac_top()


def test_array_counts():
    core = generator.array_core()
    assert core.count("\nxsa") == 63 and core.count("\nxsb") == 63 and core.count("\nxc") == 65
    for prefix in ("xwp", "xwn", "xwa", "xwb"):
        assert core.count(f"\n{prefix}") == 65
    assert "xs63a" in core and "xs63b" in core and "xs64 " in core
    assert "xwa63 d63 vdda cala vdda" in core and "xwb64 d64 vdda calb vdda" in core
    bank = generator.driver_bank()
    assert bank.count("latch_driver\n") == 65
    assert "xdrv63 on63 ck vss vss" in bank and "xdrv64 on64 ck vss vss" in bank


def test_ports():
    core = generator.array_core().splitlines()[1].split()
    assert core[:4] == [".subckt", "array_core", "vbn", "vbc"]
    assert core[4:69] == [f"gp{k}" for k in range(65)]
    assert core[-6:] == ["outp", "outn", "cala", "calb", "vdda", "vss"]
    assert len(core) == 2 + 2 + 65 + 65 + 63 + 63 + 65 + 6


def test_bias_replica_matches_the_unit():
    bias = (ROOT / "cells/bias_gen.spice").read_text()
    for name in ("xsrc_a", "xsrc_b", "xmir_a", "xmir_b"):
        assert sizes(bias, name) == generator.SOURCE_HALF
    for name in ("xcas", "xmirc"):
        assert sizes(bias, name) == generator.CASCODE
