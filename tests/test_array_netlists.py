import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("gen_array_netlists", ROOT / "scripts" / "gen_array_netlists.py")
generator = importlib.util.module_from_spec(spec)
spec.loader.exec_module(generator)


def test_committed_netlists_match_generator():
    assert (ROOT / "cells/source_array.spice").read_text() == generator.source_array()
    assert (ROOT / "cells/dac_slices.spice").read_text() == generator.dac_slices()
    assert (ROOT / "cells/dac_top.spice").read_text() == generator.dac_top()


def test_array_counts():
    array = generator.source_array()
    assert array.count("\nxsa") == 63 and array.count("\nxsb") == 63
    assert "xs63a" in array and "xs63b" in array and "xs64 " in array
    slices = generator.dac_slices()
    assert slices.count("latch_driver\n") == 65 and slices.count("switch_quad\n") == 65
    assert "xdrv63 on63 ck vss vss" in slices and "xdrv64 on64 ck vss vss" in slices
