// Every code through the decoder with the identity map.
`timescale 1ns / 1ps

module tb_decoder;
  `include "harness.svh"

  function automatic logic [64:0] expected_on(input logic [7:0] value);
    logic [64:0] result = '0;
    for (int c = 0; c < 63; c++)
      result[c] = c < value[7:2];
    result[63] = value[0];
    result[64] = value[1];
    return result;
  endfunction

  // on[] may only move just after a rising clk edge (5 ns, 15 ns and so on).
  // The window is 1 ns wide so the netlist's flop delay passes too.
  always @(on)
    if (rst_n === 1'b1) begin
      real phase;
      phase = $realtime - 10.0 * $floor($realtime / 10.0);
      check(phase >= 5.0 && phase < 6.0, $sformatf("on changed %0.3f ns into a period that rises at 5 ns", phase));
    end

  initial begin
    logic [7:0] sequence_codes [256];

    // Every code once, in an order that moves many bits at a time.
    for (int n = 0; n < 256; n++)
      sequence_codes[n] = 8'((n * 149 + 91) % 256);

    quiet_inputs();
    reset_dut();

    // A code set at one falling edge is registered at the next rising edge
    // and decoded at the one after, so it is seen two falling edges later.
    for (int n = 0; n <= 256; n++) begin
      if (n < 256)
        code = sequence_codes[n];
      @(negedge clk);
      if (n >= 1)
        check(on === expected_on(sequence_codes[n - 1]),
              $sformatf("code %0d decoded as %b", sequence_codes[n - 1], on));
    end
    finish_test();
  end

endmodule
