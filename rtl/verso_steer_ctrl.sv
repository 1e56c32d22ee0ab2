// Code decoder, cell map, pair sequencer and calibration sort of the verso-steer DAC.
module verso_steer_ctrl
  import verso_steer_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  code,
  input  logic        cal_start,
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
  localparam logic [5:0] LAST_CELL   = 6'(UNARY_CELLS - 1);

  function automatic logic [UNARY_CELLS-1:0] one_hot(input logic [5:0] index);
    return {{(UNARY_CELLS - 1){1'b0}}, 1'b1} << index;
  endfunction

  // Thermometer position k takes the sorted list from both ends in turn:
  // entry 0, entry 62, entry 1, entry 61 and so on.
  function automatic logic [5:0] map_entry(input logic [5:0] position);
    return position[0] ? LAST_CELL - {1'b0, position[5:1]} : {1'b0, position[5:1]};
  endfunction

  // INPUT REGISTER
  // The pins are registered as one word. Icarus pays for every variable read
  // in a clocked block, and this block runs every cycle.
  logic [22:0] pins;
  logic [22:0] pins_q;
  logic [7:0]  code_q;
  logic        cal_start_q;
  logic        test_go_q;
  logic [5:0]  test_a_q;
  logic [5:0]  test_b_q;
  logic        q_q;

  assign pins = {code, cal_start, test_go, test_a, test_b, q};
  assign {code_q, cal_start_q, test_go_q, test_a_q, test_b_q, q_q} = pins_q;

  // SEQUENCER CONTROL
  typedef enum logic [1:0] {IDLE, FIRST, SECOND} stage_t;

  typedef enum logic [3:0] {
    CAL_IDLE,
    CAL_FILL,
    CAL_SETUP,
    CAL_COMPARE,
    CAL_WAIT,
    CAL_TIES,
    CAL_GREATER,
    CAL_NEXT,
    CAL_MAP,
    CAL_FINISH
  } cal_state_t;

  stage_t     stage;
  cal_state_t cal_state;
  logic [1:0] starts_last;       // test_go_q and cal_start_q one cycle earlier
  logic [7:0] tick;              // clk cycles since the last select, bits 3:0 divide by 16
  logic [7:0] tick_next;
  logic       comp_clk_next;
  logic       cal_begin;
  logic       test_start;
  logic       sort_pair;
  logic       pair_start;
  logic       swap;
  logic       release_pair;
  logic       pair_next;
  logic       busy_next;
  logic       cal_step;

  // A calibration start wins over a test start sampled at the same edge.
  assign cal_begin     = !cal_busy && cal_start_q && !starts_last[0];
  assign test_start    = !cal_busy && !cal_begin && test_go_q && !starts_last[1];
  assign pair_start    = test_start || sort_pair;
  assign swap          = stage == FIRST && tick == KEEP_TICK - 8'd1;
  assign release_pair  = stage == SECOND && tick == KEEP_TICK - 8'd1;
  assign tick_next     = (pair_start || swap) ? '0 : tick + 8'd1;
  assign pair_next     = pair_start || (stage != IDLE && !release_pair);
  assign busy_next     = pair_next || cal_begin || (cal_state != CAL_IDLE && cal_state != CAL_FINISH);
  assign comp_clk_next = pair_next && tick_next[7:4] != 4'd0 && !tick_next[3];

  // CLOCK GATE
  // Everything but the input register, the divider and the decoder changes
  // only at a start, a swap, a release or a step of the sort, so it runs on a
  // gated clock that opens for those edges alone. While the comparator
  // decides, which is nearly all of a calibration, the gate stays closed.
  logic cal_clk;

  assign cal_step = cal_begin || pair_start || swap || release_pair
                    || (cal_state != CAL_IDLE && cal_state != CAL_WAIT);

  sky130_fd_sc_hd__dlclkp_1 cal_gate (.GATE(cal_step), .CLK(clk), .GCLK(cal_clk));

  // SORT REGISTERS
  logic [UNARY_CELLS-1:0][5:0]  list;      // cells in sorted order, in place
  logic [UNARY_CELLS-1:0][5:0]  copy;      // tied cells from the front, greater cells from the back
  logic [STACK_DEPTH-1:0][11:0] stack;     // waiting ranges, {low, high}
  logic [2:0]  depth;
  logic [5:0]  index;
  logic [5:0]  low;
  logic [5:0]  high;
  logic [5:0]  middle;
  logic [5:0]  pivot;
  logic [5:0]  less_dest;
  logic [5:0]  tie_dest;
  logic [5:0]  greater_dest;
  logic [5:0]  dest;
  logic        first_decision;
  rank_t       rank;
  logic        decided;
  logic [5:0]  list_index;
  logic [5:0]  list_cell;
  logic [5:0]  copy_cell;
  logic [5:0]  less_count;
  logic [5:0]  greater_count;
  logic        sort_lower;
  logic        sort_upper;

  assign middle        = 6'((7'(low) + 7'(high)) >> 1);
  assign list_index    = cal_state == CAL_SETUP ? middle : cal_state == CAL_MAP ? map_entry(index) : index;
  assign list_cell     = list[list_index];
  assign copy_cell     = copy[index];
  assign rank          = pair_rank(first_decision, q_q);
  assign decided       = cal_state == CAL_WAIT && release_pair;
  assign sort_pair     = cal_state == CAL_COMPARE && index <= high && index != middle;
  assign less_count    = less_dest - low;
  assign greater_count = high - greater_dest;
  assign sort_lower    = less_count >= 6'd2;
  assign sort_upper    = greater_count >= 6'd2;

  // One write port for each array keeps the address decoders to one each.
  logic       list_write;
  logic [5:0] list_dest;
  logic [5:0] list_data;
  logic       copy_write;
  logic [5:0] copy_dest;

  assign list_write = cal_state == CAL_FILL || cal_state == CAL_TIES || cal_state == CAL_GREATER
                      || (decided && rank == RANK_BELOW);
  assign list_dest  = cal_state == CAL_FILL ? index : cal_state == CAL_WAIT ? less_dest : dest;
  assign list_data  = cal_state == CAL_FILL ? index : cal_state == CAL_WAIT ? list_cell : copy_cell;
  assign copy_write = (cal_state == CAL_COMPARE && index == middle) || (decided && rank != RANK_BELOW);
  assign copy_dest  = cal_state == CAL_WAIT && rank == RANK_ABOVE ? greater_dest : tie_dest;

  // CALIBRATION SEQUENCE
  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      cal_state      <= CAL_IDLE;
      index          <= '0;
      first_decision <= 1'b0;
    end else
      case (cal_state)
        CAL_IDLE:
          if (cal_begin) begin
            index     <= '0;
            cal_state <= CAL_FILL;
          end
        CAL_FILL:
          if (index == LAST_CELL)
            cal_state <= CAL_SETUP;
          else
            index <= index + 6'd1;
        CAL_SETUP: begin
          index     <= low;
          cal_state <= CAL_COMPARE;
        end
        CAL_COMPARE:
          if (index > high) begin
            index     <= low;
            cal_state <= CAL_TIES;
          end else if (index == middle)
            index <= index + 6'd1;
          else
            cal_state <= CAL_WAIT;
        CAL_WAIT: begin
          if (swap)
            first_decision <= q_q;
          if (release_pair) begin
            index     <= index + 6'd1;
            cal_state <= CAL_COMPARE;
          end
        end
        CAL_TIES:
          if (index != tie_dest - 6'd1)
            index <= index + 6'd1;
          else begin
            index <= high;
            if (greater_count == '0)
              cal_state <= CAL_NEXT;
            else
              cal_state <= CAL_GREATER;
          end
        CAL_GREATER:
          if (index != greater_dest + 6'd1)
            index <= index - 6'd1;
          else
            cal_state <= CAL_NEXT;
        CAL_NEXT:
          if (!sort_lower && !sort_upper && depth == '0) begin
            index     <= '0;
            cal_state <= CAL_MAP;
          end else
            cal_state <= CAL_SETUP;
        CAL_MAP:
          if (index == LAST_CELL)
            cal_state <= CAL_FINISH;
          else
            index <= index + 6'd1;
        default:
          cal_state <= CAL_IDLE;
      endcase

  // PARTITION AND RANGE STACK
  // Cells below the pivot go straight back into the list, to positions that
  // were already compared. Tied cells, the pivot among them, are parked in
  // the copy from its front and greater cells from its back, and both runs are
  // then copied back behind the lesser cells. Every class keeps its list order.
  always_ff @(posedge cal_clk)
    if (list_write)
      list[list_dest] <= list_data;

  always_ff @(posedge cal_clk)
    if (copy_write)
      copy[copy_dest] <= list_cell;

  always_ff @(posedge cal_clk)
    case (cal_state)
      CAL_FILL: begin
        low   <= '0;
        high  <= LAST_CELL;
        depth <= '0;
      end
      CAL_SETUP: begin
        pivot        <= list_cell;
        less_dest    <= low;
        tie_dest     <= low;
        greater_dest <= high;
      end
      CAL_COMPARE:
        if (index > high)
          dest <= less_dest;
        else if (index == middle)
          tie_dest <= tie_dest + 6'd1;
      CAL_WAIT:
        if (release_pair)
          case (rank)
            RANK_BELOW: less_dest    <= less_dest + 6'd1;
            RANK_ABOVE: greater_dest <= greater_dest - 6'd1;
            default:    tie_dest     <= tie_dest + 6'd1;
          endcase
      CAL_TIES, CAL_GREATER:
        dest <= dest + 6'd1;
      CAL_NEXT:
        if (sort_lower && sort_upper) begin
          // Both parts need sorting: the smaller goes next, the lower on a tie.
          depth <= depth + 3'd1;
          if (less_count <= greater_count) begin
            stack[depth] <= {greater_dest + 6'd1, high};
            high         <= less_dest - 6'd1;
          end else begin
            stack[depth] <= {low, less_dest - 6'd1};
            low          <= greater_dest + 6'd1;
          end
        end else if (sort_lower)
          high <= less_dest - 6'd1;
        else if (sort_upper)
          low <= greater_dest + 6'd1;
        else if (depth != '0) begin
          {low, high} <= stack[depth - 3'd1];
          depth       <= depth - 3'd1;
        end
      default: ;
    endcase

  // CELL MAP
  // Each entry is written one cycle after its read of the list, so the list's read multiplexer and
  // the map's write decoder fall in separate cycles. The last entry is written as cal_busy falls.
  logic [UNARY_CELLS-1:0][5:0] pos;
  logic                        map_write;
  logic [5:0]                  map_cell;
  logic [5:0]                  map_position;

  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      map_write    <= 1'b0;
      map_cell     <= '0;
      map_position <= '0;
    end else begin
      map_write    <= cal_state == CAL_MAP;
      map_cell     <= list_cell;
      map_position <= index;
    end

  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n)
      for (int c = 0; c < UNARY_CELLS; c++)
        pos[c] <= 6'(c);
    else if (map_write)
      pos[map_cell] <= map_position;

  // DECODER
  // One comparator per cell as a continuous assignment, so a simulator
  // re-evaluates it only when the code or the map changes.
  logic [UNARY_CELLS-1:0] thermometer;
  logic [64:0]            on_next;

  for (genvar c = 0; c < UNARY_CELLS; c++) begin : decode
    assign thermometer[c] = pos[c] < code_q[7:2];
  end

  assign on_next = {code_q[1:0], thermometer};

  // EVERY-CYCLE REGISTERS
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pins_q      <= '0;
      starts_last <= '0;
      tick        <= '0;
      comp_clk    <= 1'b0;
      on          <= '0;
    end else begin
      pins_q      <= pins;
      starts_last <= {test_go_q, cal_start_q};
      tick        <= tick_next;
      comp_clk    <= comp_clk_next;
      on          <= on_next;
    end

  // SEQUENCER
  // The test results belong to the test pins, so pairs of the sort leave them alone.
  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      stage       <= IDLE;
      clk_en      <= 1'b1;
      cal_busy    <= 1'b0;
      test_done   <= 1'b0;
      test_first  <= 1'b0;
      test_second <= 1'b0;
    end else begin
      cal_busy <= busy_next;
      clk_en   <= !busy_next;

      if (pair_start)
        stage <= FIRST;
      else if (swap)
        stage <= SECOND;
      else if (release_pair)
        stage <= IDLE;

      if (test_start) begin
        test_done   <= 1'b0;
        test_first  <= 1'b0;
        test_second <= 1'b0;
      end else if (cal_state == CAL_IDLE) begin
        if (swap)
          test_first <= q_q;
        else if (release_pair) begin
          test_second <= q_q;
          test_done   <= 1'b1;
        end
      end
    end

  // SELECTS
  logic [5:0] pair_a;
  logic [5:0] pair_b;

  assign pair_a = test_start ? test_a_q : list_cell;
  assign pair_b = test_start ? test_b_q : pivot;

  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      sel_a <= '0;
      sel_b <= '0;
    end else if (pair_start) begin
      sel_a <= one_hot(pair_a);
      sel_b <= one_hot(pair_b);
    end else if (swap) begin
      sel_a <= sel_b;
      sel_b <= sel_a;
    end else if (release_pair) begin
      sel_a <= '0;
      sel_b <= '0;
    end

endmodule
