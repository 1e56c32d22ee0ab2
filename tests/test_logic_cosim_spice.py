import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "logic"))

import make_cosim_spice  # noqa: E402

WRAPPER = (ROOT / "rtl" / "verso_steer_cosim.sv").read_text()


def logic_vectors(text):
    """Input and output node lists of the logic's d_cosim instance."""
    line = re.search(r"^alogic (.*?)logic_rtl$", text.replace("\n+ ", " "), re.MULTILINE).group(1)
    vectors = re.findall(r"\[([^\]]*)\]", line)
    assert len(vectors) == 2
    return [vector.split() for vector in vectors]


def test_committed_subcircuits_are_current():
    assert (ROOT / "benches" / "logic_cosim.spice").read_text() == make_cosim_spice.render(WRAPPER)


def test_vectors_follow_the_shell_bit_order():
    inputs, outputs = logic_vectors(make_cosim_spice.render(WRAPPER))
    assert inputs[:4] == ["d_clk", "d_rst_n", "d_code7", "d_code6"]
    assert inputs[-1] == "d_q"
    assert len(inputs) == 25
    # on_0 carries on[31:0] most significant first, then on_1 and on_2.
    assert outputs[:2] == ["d_on31", "d_on30"]
    assert outputs[31:34] == ["d_on0", "d_on63", "d_on62"]
    assert outputs[64] == "d_on64"
    assert outputs[65] == "d_sa31"
    assert outputs[-1] == "d_test_second"
    assert len(outputs) == 65 + 63 + 63 + 6


def test_wide_port_is_refused():
    wide = WRAPPER.replace("output logic [31:0] on_1,", "output logic [32:0] on_1,")
    with pytest.raises(make_cosim_spice.PortError, match="cannot pass"):
        make_cosim_spice.render(wide)


def test_missing_port_is_refused():
    short = WRAPPER.replace("  input  logic        q,\n", "")
    with pytest.raises(make_cosim_spice.PortError, match="inputs differ"):
        make_cosim_spice.render(short)
