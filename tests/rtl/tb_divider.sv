// Comparisons started at every phase of the free-running clk/16 divider.
`timescale 1ns / 1ps

module tb_divider;
  `include "harness.svh"

  // The comparator model answers 1 only on the comp_clk edge that comes
  // exactly 128 clk cycles after the latest select, so any other kept edge
  // reads as a 0.
  int          cycle = 0;
  int          select_cycle = 0;
  int          edges = 0;
  logic [62:0] last_sel_a = '0;
  logic        last_comp_clk = 1'b0;
  bit          phase_seen [16];

  always @(posedge comp_clk)
    q <= #3 (cycle - select_cycle == 128);

  // MONITOR
  always @(posedge clk) begin
    cycle++;
    #1;
    if (cal_busy === 1'b0)
      check(comp_clk === 1'b0, "comp_clk running while idle");
    check(clk_en === !cal_busy, "clk_en not the inverse of cal_busy");

    if (comp_clk === 1'b1 && last_comp_clk === 1'b0) begin
      edges++;
      check(cycle - select_cycle == 16 * edges,
            $sformatf("comp_clk edge %0d at %0d cycles after the select", edges, cycle - select_cycle));
    end

    if (sel_a !== last_sel_a && sel_a !== '0) begin
      if (select_cycle != 0 && last_sel_a !== '0)
        check(edges == 8, $sformatf("%0d comp_clk edges before the swap", edges));
      select_cycle = cycle;
      edges = 0;
    end
    if (sel_a === '0 && last_sel_a !== '0)
      check(edges == 8, $sformatf("%0d comp_clk edges before the release", edges));

    last_sel_a = sel_a;
    last_comp_clk = comp_clk;
  end

  // Records the free-running divider count that each start edge interrupts.
  always @(posedge clk)
    if (dut.pair_start)
      phase_seen[dut.tick[3:0]] = 1'b1;

  initial begin
    quiet_inputs();
    reset_dut();

    for (int gap = 0; gap <= 16; gap++) begin
      repeat (gap) @(negedge clk);
      run_pair(6'd7, 6'd33);
      check(test_first === 1'b1, $sformatf("first decision not from the 128-cycle edge, gap %0d", gap));
      check(test_second === 1'b1, $sformatf("second decision not from the 128-cycle edge, gap %0d", gap));
    end

    for (int phase = 0; phase < 16; phase++)
      check(phase_seen[phase], $sformatf("no select at divider phase %0d", phase));
    finish_test();
  end

endmodule
