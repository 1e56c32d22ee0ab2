// Bench code source that launches one code at every falling clk edge.
module code_source (
  input  logic       clk,
  input  logic       pattern,        // 0 sine, 1 step
  output logic [7:0] code
);

  `include "code_patterns.vh"

  // Entry m of the table goes out at the falling edge m, counted from the
  // first falling edge of the run. At the end the sine wraps to its first
  // measured sample and the step holds its last code.
  logic [6:0] index = '0;

  initial code = '0;

  always_ff @(negedge clk) begin
    if (pattern) begin
      code  <= STEP_CODES[8*index +: 8];
      index <= index == 7'(STEP_LENGTH - 1) ? 7'(STEP_LOOP) : index + 7'd1;
    end else begin
      code  <= SINE_CODES[8*index +: 8];
      index <= index == 7'(SINE_LENGTH - 1) ? 7'(SINE_LOOP) : index + 7'd1;
    end
  end

endmodule
