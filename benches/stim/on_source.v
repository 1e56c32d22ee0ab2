// Bench source of the cell switches on[64:0] for the sine without the controller.
module on_source (
  input  logic        clk,
  output logic [12:0] on_0,          // on[12:0]
  output logic [12:0] on_1,          // on[25:13]
  output logic [12:0] on_2,          // on[38:26]
  output logic [12:0] on_3,          // on[51:39]
  output logic [12:0] on_4           // on[64:52]
);

  `include "code_patterns.vh"

  // The bus leaves in five slices of one width under 32 bits, because a
  // vlnggen library orders its ports by width and its shim tests bits with
  // int shifts.

  // Codes 0 to 3 come first, one a period, so the binary cells can be read
  // from settled levels. The sine then starts LEAD_IN samples before its
  // first measured sample and repeats its 64 measured samples.
  localparam int BINARY_CODES = 4;
  localparam int LEAD_IN = 2;
  localparam int SINE_FIRST = SINE_LOOP - LEAD_IN;

  // Entry m goes out at falling edge m, counted from the first falling edge
  // of the run, as in code_source. The decoder register follows on the next
  // rising edge, where the controller's own output register launches on[],
  // so the drivers take entry m at falling edge m + 1.
  logic [2:0]  binary = '0;
  logic [6:0]  index = 7'(SINE_FIRST);
  logic [7:0]  code = '0;
  logic [64:0] on = '0;

  always_ff @(negedge clk) begin
    if (binary < 3'(BINARY_CODES)) begin
      code   <= 8'(binary);
      binary <= binary + 3'd1;
    end else begin
      code  <= SINE_CODES[8*index +: 8];
      index <= index == 7'(SINE_LENGTH - 1) ? 7'(SINE_LOOP) : index + 7'd1;
    end
  end

  // DECODER
  // The map at reset: unary cell c is on below code[7:2].
  always_ff @(posedge clk) begin
    for (int c = 0; c < 63; c++)
      on[c] <= 6'(c) < code[7:2];
    on[63] <= code[0];
    on[64] <= code[1];
  end

  assign {on_4, on_3, on_2, on_1, on_0} = on;

endmodule
