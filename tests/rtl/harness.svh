// DUT, 100 MHz clock and check counters shared by the controller testbenches.

  logic        clk = 1'b0;
  logic        rst_n;
  logic [7:0]  code;
  logic        cal_start;
  logic        test_go;
  logic [5:0]  test_a;
  logic [5:0]  test_b;
  logic        q;
  logic [64:0] on;
  logic [62:0] sel_a;
  logic [62:0] sel_b;
  logic        clk_en;
  logic        comp_clk;
  logic        cal_busy;
  logic        test_done;
  logic        test_first;
  logic        test_second;

  int passed = 0;
  int failed = 0;

  verso_steer_ctrl dut (.*);

  // Rising edges at 5, 15, 25 ns and so on. Constants rather than !clk spare
  // Icarus a variable read at each edge of long runs.
  initial
    forever begin
      #5 clk = 1'b1;
      #5 clk = 1'b0;
    end

  initial $timeformat(-9, 1, " ns", 0);

  // A sequence that never finishes fails instead of hanging the run.
`ifndef WATCHDOG_NS
`define WATCHDOG_NS 200000
`endif

  initial begin
    #(`WATCHDOG_NS);
    check(1'b0, $sformatf("watchdog expired after %0d ns", `WATCHDOG_NS));
    finish_test();
  end

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic finish_test();
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "%0d checks failed", failed);
    $finish;
  endtask

  task automatic quiet_inputs();
    code      = '0;
    cal_start = 1'b0;
    test_go   = 1'b0;
    test_a    = '0;
    test_b    = '0;
    q         = 1'b0;
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Inputs change at the falling edge, as the bench stimulus does.
  task automatic pulse_test_go(input logic [5:0] a, input logic [5:0] b);
    @(negedge clk);
    test_a  = a;
    test_b  = b;
    test_go = 1'b1;
    @(negedge clk);
    test_go = 1'b0;
  endtask

  task automatic run_pair(input logic [5:0] a, input logic [5:0] b);
    pulse_test_go(a, b);
    wait (cal_busy === 1'b1);
    wait (test_done === 1'b1);
  endtask
