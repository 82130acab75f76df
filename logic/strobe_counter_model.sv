// =============================================================================
// strobe_counter_model.sv    reference model of the hit counter
// =============================================================================

`timescale 1ns / 10ps

module strobe_counter_model (
    input  logic       HIT,
    input  logic       TEST,
    input  logic       READY,
    output logic [6:0] COUNT
);

  localparam int LAST = 127;

  int count = 0;

  always @(posedge HIT or negedge TEST)
    if (TEST !== 1'b1)
      count = 0;
    else if (READY === 1'b1 && count < LAST)
      count = count + 1;

  assign COUNT = count[6:0];

endmodule
