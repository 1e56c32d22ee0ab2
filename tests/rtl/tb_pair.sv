// Pair comparisons against a comparator model with made-up cell currents.
`timescale 1ns / 1ps

module tb_pair;
  import verso_steer_pkg::*;
  `include "harness.svh"

  // COMPARATOR MODEL
  // q is high when the calA cell carries more current than the calB cell
  // plus an input offset, and holds between comp_clk edges like the RS latch.
  real unit = 31.25e-6;
  real current [63];
  real offset;

  always @(posedge comp_clk) begin : compare
    real on_a;
    real on_b;
    on_a = 0.0;
    on_b = 0.0;
    for (int c = 0; c < 63; c++) begin
      if (sel_a[c]) on_a += current[c];
      if (sel_b[c]) on_b += current[c];
    end
    q <= #2 (on_a - on_b + offset > 0.0);
  end

  task automatic pair_case(input logic [5:0] a, input logic [5:0] b,
                           input logic first, input logic second, input rank_t rank);
    logic [62:0] cell_a = 63'd1 << a;
    logic [62:0] cell_b = 63'd1 << b;
    rank_t       measured;

    pulse_test_go(a, b);
    wait (cal_busy === 1'b1);
    #1;
    check(sel_a === cell_a && sel_b === cell_b, $sformatf("pair %0d, %0d: first selects wrong", a, b));
    check(clk_en === 1'b0, "clk_en high during the first decision");
    check(test_done === 1'b0, "test_done high during a comparison");

    wait (sel_a === cell_b);
    #1;
    check(sel_b === cell_a, $sformatf("pair %0d, %0d: swapped selects wrong", a, b));
    check(clk_en === 1'b0 && cal_busy === 1'b1, "comparison not held during the second decision");

    wait (test_done === 1'b1);
    #1;
    check(sel_a === '0 && sel_b === '0, "selects not released");
    check(clk_en === 1'b1 && cal_busy === 1'b0, "array not released after the pair");
    check(test_first === first && test_second === second,
          $sformatf("pair %0d, %0d: decisions %b %b, expected %b %b", a, b, test_first, test_second, first, second));
    measured = pair_rank(test_first, test_second);
    check(measured == rank, $sformatf("pair %0d, %0d: rank %s, expected %s", a, b, measured.name(), rank.name()));
  endtask

  initial begin
    for (int c = 0; c < 63; c++)
      current[c] = unit * (1.0 + 0.02 * $sin(1.7 * c));
    current[5]  = unit * 1.005;
    current[9]  = unit;
    current[20] = unit * 1.001;
    current[21] = unit;

    quiet_inputs();
    reset_dut();

    // RULE
    check(pair_rank(1'b1, 1'b0) == RANK_ABOVE, "rule (1, 0)");
    check(pair_rank(1'b0, 1'b1) == RANK_BELOW, "rule (0, 1)");
    check(pair_rank(1'b1, 1'b1) == RANK_TIE, "rule (1, 1)");
    check(pair_rank(1'b0, 1'b0) == RANK_TIE, "rule (0, 0)");

    // BOTH ORDERS
    offset = 0.003 * unit;
    pair_case(6'd5, 6'd9, 1'b1, 1'b0, RANK_ABOVE);
    pair_case(6'd9, 6'd5, 1'b0, 1'b1, RANK_BELOW);

    // TIES INSIDE THE DEAD ZONE
    pair_case(6'd20, 6'd21, 1'b1, 1'b1, RANK_TIE);
    offset = -0.003 * unit;
    pair_case(6'd21, 6'd20, 1'b0, 1'b0, RANK_TIE);

    // CAL_START DURING A PAIR IS IGNORED
    pulse_test_go(6'd5, 6'd9);
    wait (cal_busy === 1'b1);
    repeat (10) @(negedge clk);
    cal_start = 1'b1;
    wait (test_done === 1'b1);
    check(test_first === 1'b1 && test_second === 1'b0, "pair disturbed by cal_start");
    repeat (40) begin
      @(negedge clk);
      check(cal_busy === 1'b0 && comp_clk === 1'b0 && sel_a === '0, "cal_start during a pair started a sequence");
    end
    cal_start = 1'b0;
    finish_test();
  end

endmodule
