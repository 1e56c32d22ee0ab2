// Code decoder, cell map and pair-comparison sequencer of the verso-steer DAC.
module verso_steer_ctrl
  import verso_steer_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        cal_start,     // no calibration sequence behind it yet
  input  logic        test_go,
  input  logic [5:0]  test_a,
  input  logic [5:0]  test_b,
  input  logic        q,
  output logic [64:0] on,
  output logic [62:0] sel_a,
  output logic [62:0] sel_b,
  output logic        clk_en,
  output logic        comp_clk,
  output logic        cal_busy,
  output logic        test_done,
  output logic        test_first,
  output logic        test_second
);

  // The deciding comp_clk edge comes 128 clk cycles after a select. q is kept
  // four cycles later, so the comparator has 30 ns to resolve before the
  // input register samples it.
  localparam logic [7:0] DECIDE_TICK = 8'd128;
  localparam logic [7:0] KEEP_TICK   = DECIDE_TICK + 8'd4;

  function automatic logic [UNARY_CELLS-1:0] one_hot(input logic [5:0] index);
    return {{(UNARY_CELLS - 1){1'b0}}, 1'b1} << index;
  endfunction

  // INPUT REGISTER
  logic [7:0] code_q;
  logic       test_go_q;
  logic [5:0] test_a_q;
  logic [5:0] test_b_q;
  logic       q_q;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_q    <= '0;
      test_go_q <= 1'b0;
      test_a_q  <= '0;
      test_b_q  <= '0;
      q_q       <= 1'b0;
    end else begin
      code_q    <= code;
      test_go_q <= test_go;
      test_a_q  <= test_a;
      test_b_q  <= test_b;
      q_q       <= q;
    end

  // SEQUENCER CONTROL
  typedef enum logic [1:0] {IDLE, FIRST, SECOND} stage_t;

  stage_t     stage;
  logic       test_go_last;
  logic [7:0] tick;              // clk cycles since the last select, bits 3:0 divide by 16
  logic [7:0] tick_next;
  logic       start;
  logic       swap;
  logic       release_pair;
  logic       busy_next;

  assign start        = stage == IDLE && test_go_q && !test_go_last;
  assign swap         = stage == FIRST && tick == KEEP_TICK - 8'd1;
  assign release_pair = stage == SECOND && tick == KEEP_TICK - 8'd1;
  assign tick_next    = (start || swap) ? '0 : tick + 8'd1;
  assign busy_next    = start || (stage != IDLE && !release_pair);

  // CALIBRATION CLOCK GATE
  // The map and the selects change only while a comparison runs, so their
  // flops sit on a gated clock. The gate is already open at the start edge.
  logic cal_clk;

  sky130_fd_sc_hd__dlclkp_1 cal_gate (.GATE(start || cal_busy), .CLK(clk), .GCLK(cal_clk));

  // CELL MAP
  logic [5:0] pos [UNARY_CELLS];

  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n)
      for (int c = 0; c < UNARY_CELLS; c++)
        pos[c] <= 6'(c);
    else
      for (int c = 0; c < UNARY_CELLS; c++)
        pos[c] <= pos[c];

  // DECODER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      on <= '0;
    else begin
      for (int c = 0; c < UNARY_CELLS; c++)
        on[c] <= pos[c] < code_q[7:2];
      on[63] <= code_q[0];
      on[64] <= code_q[1];
    end

  // SEQUENCER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stage        <= IDLE;
      test_go_last <= 1'b0;
      tick         <= '0;
      clk_en       <= 1'b1;
      comp_clk     <= 1'b0;
      cal_busy     <= 1'b0;
      test_done    <= 1'b0;
      test_first   <= 1'b0;
      test_second  <= 1'b0;
    end else begin
      test_go_last <= test_go_q;
      tick         <= tick_next;
      comp_clk     <= busy_next && tick_next[7:4] != 4'd0 && !tick_next[3];
      cal_busy     <= busy_next;
      clk_en       <= !busy_next;

      if (start) begin
        stage       <= FIRST;
        test_done   <= 1'b0;
        test_first  <= 1'b0;
        test_second <= 1'b0;
      end else if (swap) begin
        stage       <= SECOND;
        test_first  <= q_q;
      end else if (release_pair) begin
        stage       <= IDLE;
        test_second <= q_q;
        test_done   <= 1'b1;
      end
    end

  // SELECTS
  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      sel_a <= '0;
      sel_b <= '0;
    end else if (start) begin
      sel_a <= one_hot(test_a_q);
      sel_b <= one_hot(test_b_q);
    end else if (swap) begin
      sel_a <= sel_b;
      sel_b <= sel_a;
    end else if (release_pair) begin
      sel_a <= '0;
      sel_b <= '0;
    end

endmodule
