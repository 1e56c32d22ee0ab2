import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "logic"))

import make_code_patterns  # noqa: E402

BENCH = """
`timescale 1ns / 1ps
module code_source_check;
  logic clk = 1'b1;
  logic pattern = PATTERN;
  logic [7:0] code;
  code_source source (.*);
  always #5 clk = !clk;
  initial begin
    repeat (EDGES) begin
      @(negedge clk);
      #1 $display("code %0d", code);
    end
    $finish;
  end
endmodule
"""


def simulated_codes(tmp_path, pattern, edges):
    bench = tmp_path / "check.sv"
    bench.write_text(BENCH.replace("PATTERN", str(pattern)).replace("EDGES", str(edges)))
    image = tmp_path / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "stim"), "-s", "code_source_check",
                    "-o", str(image), str(ROOT / "benches" / "stim" / "code_source.v"), str(bench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("code ")]


def test_committed_table_is_current():
    assert (ROOT / "benches" / "stim" / "code_patterns.vh").read_text() == make_code_patterns.render()


def test_sine_codes_by_formula():
    codes = make_code_patterns.sine_codes()
    assert len(codes) == 72
    assert codes[8] == 128                      # n = 0, 127.5 rounds up
    assert codes[8 + 16] == 0                   # 7 x 16 / 64 = 1.75 cycles, the trough
    assert codes[8 + 48] == 255                 # 5.25 cycles, a crest
    assert max(codes) == 255 and min(codes) == 0
    for n in range(-8, 64):
        exact = 127.5 + 127.5 * math.sin(2 * math.pi * 7 * n / 64)
        assert abs(codes[n + 8] - exact) <= 0.5


def test_step_codes():
    assert make_code_patterns.step_codes() == [0] * 4 + [255] * 4 + [0] * 4 + [255] * 4 + [0] * 4


@pytest.mark.parametrize("pattern", [0, 1])
def test_source_plays_the_table(tmp_path, pattern):
    edges = 200
    codes = simulated_codes(tmp_path, pattern, edges)
    assert len(codes) == edges
    if pattern == 0:
        # After the lead-in and one record the 64 measured samples repeat.
        expected = [make_code_patterns.sine_code(m - 8 if m < 72 else (m - 8) % 64) for m in range(edges)]
    else:
        table = make_code_patterns.step_codes()
        expected = [table[min(m, len(table) - 1)] for m in range(edges)]
    assert codes == expected
