// Types and rules shared by the controller and its testbenches.
package verso_steer_pkg;

  localparam int UNARY_CELLS = 63;
  localparam int STACK_DEPTH = 6;     // ranges waiting in the calibration sort

  typedef enum logic [1:0] {
    RANK_TIE   = 2'b00,
    RANK_ABOVE = 2'b01,
    RANK_BELOW = 2'b10
  } rank_t;

  // Pair rule: first is q with cell a on calA, second is q after the swap.
  // Disagreeing decisions are a tie because a comparator offset flips one of them.
  function automatic rank_t pair_rank(input logic first, input logic second);
    case ({first, second})
      2'b10:   return RANK_ABOVE;
      2'b01:   return RANK_BELOW;
      default: return RANK_TIE;
    endcase
  endfunction

endpackage
