// Shell that runs verso_steer_ctrl inside ngspice through d_cosim.
`timescale 1ns / 1ps

module verso_steer_cosim (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        cal_start,
  input  logic        test_go,
  input  logic [5:0]  test_a,
  input  logic [5:0]  test_b,
  input  logic        q,
  output logic [31:0] on_0,          // on[31:0]
  output logic [31:0] on_1,          // on[63:32]
  output logic        on_2,          // on[64]
  output logic [31:0] sel_a_0,       // sel_a[31:0]
  output logic [30:0] sel_a_1,       // sel_a[62:32]
  output logic [31:0] sel_b_0,
  output logic [30:0] sel_b_1,
  output logic        clk_en,
  output logic        comp_clk,
  output logic        cal_busy,
  output logic        test_done,
  output logic        test_first,
  output logic        test_second
);

  // The Icarus shim of d_cosim passes at most 32 bits a port, so the wide
  // buses leave in 32-bit slices.
  logic [64:0] on;
  logic [62:0] sel_a;
  logic [62:0] sel_b;

  verso_steer_ctrl ctrl (.*);

  assign {on_2, on_1, on_0} = on;
  assign {sel_a_1, sel_a_0} = sel_a;
  assign {sel_b_1, sel_b_0} = sel_b;

  // PORT ACTIVITY
  // The port values go to the run folder for the logic power estimate.
  initial begin
    $dumpfile("logic_ports.vcd");
    $dumpvars(1, verso_steer_cosim);
  end

endmodule
