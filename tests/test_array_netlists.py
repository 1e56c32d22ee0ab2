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
    assert (ROOT / "benches/rank_path.spice").read_text() == generator.rank_path()


def test_array_counts():
    core = generator.array_core()
    assert core.count("\nxsa") == 63 and core.count("\nxsb") == 63 and core.count("\nxc") == 65
    for prefix in ("xwp", "xwn", "xwa", "xwb"):
        assert core.count(f"\n{prefix}") == 65
    assert "xs63a" in core and "xs63b" in core and "xs64 " in core
    assert "xwa63 d63 vdda cala vdda" in core and "xwb64 d64 vdda calb vdda" in core


# DRIVER BANK
def test_driver_bank_is_flat_with_latch_driver_sizes():
    driver = subckt((ROOT / "cells/latch_driver.spice").read_text(), "latch_driver")
    bank = subckt(generator.driver_bank(), "driver_bank")
    devices = elements(driver, "x")
    flat = elements(bank, "x")
    assert len(devices) == 36 and len(flat) == 65 * 36
    assert not [line for line in bank[1:] if line and not line.startswith(("x", "*"))]
    for k in range(65):
        for name, fields in devices.items():
            sizes = fields[4:fields.index("$")] if "$" in fields else fields[4:]
            assert flat[f"xdrv{k}_{name}"][4:] == sizes


def test_driver_bank_nets():
    flat = elements(subckt(generator.driver_bank(), "driver_bank"), "x")
    assert flat["xdrv5_xtmn"][:4] == ["on5", "ck", "drv5_m", "vss"]
    assert flat["xdrv5_xckp"][:4] == ["drv5_ckb", "ck", "vddd", "vddd"]
    assert flat["xdrv5_xgp3"][:4] == ["gp5", "drv5_on_s", "drv5_xp", "vss"]
    assert flat["xdrv62_xs1p"][1] == "sa62" and flat["xdrv62_xbn"][:2] == ["gb62", "sb62"]
    for k in (63, 64):
        assert flat[f"xdrv{k}_xs1p"][1] == "vss" and flat[f"xdrv{k}_xs2n"][1] == "vss"
        assert flat[f"xdrv{k}_xap"][:2] == [f"drv{k}_ga", "vss"]
        assert flat[f"xdrv{k}_xbn"][:2] == [f"drv{k}_gb", "vss"]


def test_driver_bank_ports_unchanged():
    ports = generator.driver_bank().splitlines()[1].split()[2:]
    expected = (["ck"] + [f"on{k}" for k in range(65)] + [f"sa{k}" for k in range(63)]
                + [f"sb{k}" for k in range(63)] + [f"gp{k}" for k in range(65)] + [f"gn{k}" for k in range(65)]
                + [f"ga{k}" for k in range(63)] + [f"gb{k}" for k in range(63)] + ["vddd", "vss"])
    assert ports == expected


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


# RANK'S COMPARATOR PATH
def subckt(text, name):
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(k for k in range(start, len(lines)) if lines[k] == ".ends")
    return lines[start:end]


def elements(lines, prefix):
    return {line.split()[0]: line.split()[1:] for line in lines if line.startswith(prefix)}


def test_rank_path_drives_the_pair_and_holds_every_other_cell():
    path = subckt(generator.rank_path(), "rank_path")
    drivers = elements(path, "xdrv")
    assert sorted(drivers) == ["xdrv5", "xdrv9"]
    for k in (5, 9):
        assert drivers[f"xdrv{k}"] == [f"on{k}", "ck", f"sa{k}", f"sb{k}", f"gp{k}", f"gn{k}", f"ga{k}", f"gb{k}",
                                       "vddd", "vss", "latch_driver"]

    held = elements(path, "xhold")
    assert len(held) == 63
    for k in range(65):
        if k in (5, 9):
            assert f"xhold{k}" not in held
        elif k < 63:
            assert held[f"xhold{k}"] == [f"gp{k}", f"gn{k}", f"ga{k}", f"gb{k}", "vddd", "vss", "held_unary"]
        else:
            assert held[f"xhold{k}"] == [f"gp{k}", f"gn{k}", "vddd", "vss", "held_binary"]


def test_rank_path_holds_code_zero_levels():
    text = generator.rank_path()
    unary = elements(subckt(text, "held_unary"), "r")
    assert unary["rgp"][:2] == ["vddd", "gp"] and unary["rga"][:2] == ["vddd", "ga"]
    assert unary["rgb"][:2] == ["vddd", "gb"] and unary["rgn"][:2] == ["gn", "vss"]
    binary = elements(subckt(text, "held_binary"), "r")
    assert binary["rgp"][:2] == ["vddd", "gp"] and binary["rgn"][:2] == ["gn", "vss"]


def test_rank_path_keeps_dac_top_wiring():
    path = subckt(generator.rank_path(), "rank_path")
    top = subckt(generator.dac_top(), "dac_top")
    kept = elements(top, "cw")
    kept["cwck"] = ["ck", "vss", generator.CLOCK_WIRE]
    for k in generator.RANK_PAIR:
        for gate in ("gp", "gn", "ga", "gb"):
            wire = generator.GATE_WIRE if gate in ("gp", "gn") else generator.CAL_GATE_WIRE
            kept[f"cw{gate}{k}"] = [f"{gate}{k}", "vss", wire]
    assert elements(path, "cw") == kept
    for name in ("xbias", "xcore", "xcomp", "xclock"):
        assert elements(path, name) == elements(top, name)


def test_rank_deck_pair_matches_the_path():
    deck = (ROOT / "benches/rank.sp").read_text()
    params = dict(item.split("=") for item in deck.splitlines()[1].split()[1:])
    assert (int(params["pair_a"]), int(params["pair_b"])) == generator.RANK_PAIR
    assert f"xsinkm xdut.d{generator.RANK_PAIR[0]} " in (ROOT / "benches/rank_pair.inc").read_text()
    for name in ("rank.sp", "rank_whole.sp"):
        assert ".include benches/rank_pair.inc" in (ROOT / "benches" / name).read_text()
