// =============================================================================
// strobe_counter.sv    7-bit saturating hit counter for test mode
// =============================================================================

`timescale 1ns / 10ps

module strobe_counter (
    input  logic       HIT,
    input  logic       TEST,
    input  logic       READY,
    output logic [6:0] COUNT
);

  localparam int WIDTH = 7;
  localparam logic [WIDTH-1:0] FULL = {WIDTH{1'b1}};

  // ---------------------------------------------------------------------------
  // Gray code conversions
  // ---------------------------------------------------------------------------
  function automatic logic [WIDTH-1:0] to_gray(input logic [WIDTH-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [WIDTH-1:0] from_gray(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index+1] ^ code[bit_index];
    return value;
  endfunction

  // ---------------------------------------------------------------------------
  // Count register
  // ---------------------------------------------------------------------------
  // The count is held in Gray code, so every step changes one flip-flop. READY
  // and TEST arrive from another supply domain with no relation to HIT, and a
  // HIT edge that meets an edge of either can then only leave the count it had
  // or the next one.
  logic [WIDTH-1:0] state;
  logic [WIDTH-1:0] value;

  assign value = from_gray(state);

  always_ff @(posedge HIT or negedge TEST) begin
    if (!TEST)
      state <= '0;
    else if (READY && value != FULL)
      state <= to_gray(value + 1'b1);
  end

  assign COUNT = value;

endmodule
