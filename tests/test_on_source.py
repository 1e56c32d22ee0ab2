import subprocess
import sys
from pathlib import Path

import pytest

from verso import model_deck

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "logic"))

import make_code_patterns  # noqa: E402

BENCH = """
`timescale 1ns / 1ps
module on_source_check;
  logic clk = 1'b0;
  logic [12:0] on_0, on_1, on_2, on_3, on_4;
  on_source source (.*);
  always #5 clk = !clk;
  initial begin
    repeat (EDGES) begin
      @(negedge clk);
      $display("on %b", {on_4, on_3, on_2, on_1, on_0});
    end
    $finish;
  end
endmodule
"""


def decoded(code):
    """on[64:0] of a code with the map at reset, bit c at index c."""
    bits = [int(cell < code >> 2) for cell in range(63)]
    return bits + [code & 1, code >> 1 & 1]


@pytest.fixture(scope="module")
def taken(tmp_path_factory):
    """on[] as the drivers take it at falling edges 0, 1, 2 and so on."""
    folder = tmp_path_factory.mktemp("on_source")
    edges = model_deck.SAMPLE_EDGE + 2 * model_deck.SAMPLES + 3
    bench = folder / "check.sv"
    bench.write_text(BENCH.replace("EDGES", str(edges)))
    image = folder / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "stim"), "-s", "on_source_check",
                    "-o", str(image), str(ROOT / "benches" / "stim" / "on_source.v"), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    words = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("on ")]
    assert len(words) == edges
    return [[int(bit) for bit in reversed(word)] for word in words]


def test_decoder_known_codes():
    assert decoded(0) == [0] * 65
    assert decoded(255) == [1] * 65
    assert decoded(6) == [1] + [0] * 62 + [0, 1]
    assert sum(decoded(128)) == 32 and decoded(128)[31] == 1 and decoded(128)[32] == 0


def test_binary_codes_lead(taken):
    assert taken[0] == decoded(0)
    for code, edge in model_deck.BINARY_EDGES.items():
        assert taken[edge] == decoded(code), f"code {code} at falling edge {edge}"


def test_sine_samples_follow(taken):
    first = model_deck.SAMPLE_EDGE - model_deck.LEAD_IN
    assert first == max(model_deck.BINARY_EDGES.values()) + 1
    for edge in range(first, len(taken)):
        sample = edge - model_deck.SAMPLE_EDGE
        code = make_code_patterns.sine_code(sample % model_deck.SAMPLES)
        assert taken[edge] == decoded(code), f"sample {sample} at falling edge {edge}"
    assert taken[model_deck.SAMPLE_EDGE] == decoded(128)
