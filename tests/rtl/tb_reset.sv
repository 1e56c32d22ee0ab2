// Reset test: no controller output may be unknown during or after reset.
`timescale 1ns / 1ps

`define WATCHDOG_NS 1000000

module tb_reset;
  `include "harness.svh"

  logic [220:0] outputs;
  int unknowns = 0;

  assign outputs = {on, sel_a, sel_b, clk_en, comp_clk, cal_busy, test_done, test_first, test_second};

  // Cells rank in four levels of 16 by index, so the sort after reset ties,
  // splits, stacks a range and pops it. Most of its registers have no reset.
  always @(posedge comp_clk)
    q <= #8 ($clog2(sel_a) / 16 > $clog2(sel_b) / 16);

  task automatic count_unknowns(input string when);
    int bad = 0;
    if ($isunknown(outputs))
      for (int i = 0; i < $bits(outputs); i++)
        if ($isunknown(outputs[i]))
          bad++;
    unknowns += bad;
    check(bad == 0, $sformatf("%0d unknown output bits %s", bad, when));
  endtask

  initial begin
    // RESET WITH UNKNOWN INPUTS
    rst_n     = 1'b0;
    code      = 'x;
    cal_start = 1'bx;
    test_go   = 1'bx;
    test_a    = 'x;
    test_b    = 'x;
    q         = 1'bx;
    #1;
    count_unknowns("1 ns into reset");
    repeat (3) @(negedge clk);
    count_unknowns("after three cycles of reset");

    check(on === '0, "on not cleared by reset");
    check(sel_a === '0 && sel_b === '0, "selects not cleared by reset");
    check(clk_en === 1'b1, "clk_en not high in reset");
    check(comp_clk === 1'b0 && cal_busy === 1'b0, "comparison not idle in reset");
    check(test_done === 1'b0 && test_first === 1'b0 && test_second === 1'b0, "test results not cleared");

    // RUN WITH KNOWN INPUTS
    quiet_inputs();
    @(negedge clk);
    rst_n = 1'b1;
    fork
      begin
        code = 8'd200;
        run_pair(6'd3, 6'd40);
      end
      repeat (400) begin
        @(negedge clk);
        count_unknowns("after reset release");
      end
    join

    // CALIBRATION AFTER RESET
    @(negedge clk);
    cal_start = 1'b1;
    repeat (3) @(negedge clk);
    cal_start = 1'b0;
    check(cal_busy === 1'b1, "calibration did not start");
    while (cal_busy !== 1'b0) begin
      @(negedge clk);
      count_unknowns("during a calibration");
    end
    for (int m = 0; m < 64; m++) begin
      code = {6'(m), 2'b11};
      @(negedge clk);
      count_unknowns("reading the new map");
    end
    $display("reset_unknowns = %0d", unknowns);
    finish_test();
  end

endmodule
