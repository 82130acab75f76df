// =============================================================================
// strobe_counter_reset_tb.sv    unknown outputs after the counter is cleared
// =============================================================================

`timescale 1ns / 10ps

module strobe_counter_reset_tb;

  localparam int CYCLES    = 600;
  localparam int SATURATED = 150;

  // Samples are taken this long after an input moves, which covers the unit
  // delays of the netlist's cells.
  localparam real SETTLE_NS = 5.0;

  logic       HIT   = 1'bx;
  logic       TEST  = 1'bx;
  logic       READY = 1'bx;
  logic [6:0] count;

  int seed     = 11;
  int unknowns = 0;
  int samples  = 0;

  strobe_counter dut (.HIT(HIT), .TEST(TEST), .READY(READY), .COUNT(count));

  function automatic int pick(input int low, input int high);
    int draw;
    draw = $random(seed);
    if (draw < 0)
      draw = -(draw + 1);
    return low + draw % (high - low + 1);
  endfunction

  task automatic sample(input string where);
    samples++;
    if ($isunknown(count)) begin
      unknowns++;
      if (unknowns <= 10)
        $display("unknown at %0.2f ns, %s: COUNT %b", $realtime, where, count);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Power-up with every input unknown
  // ---------------------------------------------------------------------------
  // Before the clear COUNT may be unknown, so nothing is sampled. HIT and
  // READY stay unknown through the clear, which must settle COUNT by itself.
  initial begin
    #(20.0);
    TEST = 1'b1;
    #(20.0);
    TEST = 1'b0;
    #(SETTLE_NS);
    sample("TEST lowered with HIT and READY unknown");
    #(50.0);
    sample("TEST held low");
    HIT = 1'b0;
    READY = 1'b1;
    #(50.0);
    sample("HIT and READY known");

    // -------------------------------------------------------------------------
    // Every later cycle
    // -------------------------------------------------------------------------
    // HIT pulses of 10 to 20 ns run the count into saturation first, then
    // TEST and READY move between pulses.
    TEST = 1'b1;
    #(20.0);
    sample("TEST raised");
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      if (cycle >= SATURATED)
        case (pick(0, 29))
          0:       TEST = ~TEST;
          1, 2:    READY = ~READY;
          default: ;
        endcase
      #(SETTLE_NS);
      sample("after a select change");
      HIT = 1'b1;
      #(SETTLE_NS);
      sample("HIT high");
      #(pick(5, 15));
      HIT = 1'b0;
      #(SETTLE_NS);
      sample("HIT low");
      #(pick(5, 15));
    end

    $display("unknowns = %0d", unknowns);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
