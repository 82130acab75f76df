// =============================================================================
// strobe_counter_tb.sv    random sequences against the counter model
// =============================================================================

`timescale 1ns / 10ps

module strobe_counter_tb;

  localparam int SESSIONS = 60;
  localparam int LAST     = 127;

  // HIT is never moved in the same time step as TEST or READY, because the
  // counter and its model would then see the two edges in either order.
  localparam real CLOSEST_NS = 0.1;
  localparam real NEAR_NS    = 3.0;

  logic       HIT   = 1'b0;
  logic       TEST  = 1'b1;
  logic       READY = 1'b0;
  logic [6:0] count;
  logic [6:0] expected;

  int seed     = 7;
  int failures = 0;
  int checks   = 0;

  strobe_counter       dut   (.HIT(HIT), .TEST(TEST), .READY(READY), .COUNT(count));
  strobe_counter_model model (.HIT(HIT), .TEST(TEST), .READY(READY), .COUNT(expected));

  // ---------------------------------------------------------------------------
  // Random numbers
  // ---------------------------------------------------------------------------
  function automatic int pick(input int low, input int high);
    int draw;
    draw = $random(seed);
    if (draw < 0)
      draw = -(draw + 1);
    return low + draw % (high - low + 1);
  endfunction

  // Times on the 10 ps grid
  function automatic real pick_ns(input real low, input real high);
    return low + (high - low) * pick(0, 1000) / 1000.0;
  endfunction

  // An offset of HIT from another edge, on either side, never closer than CLOSEST_NS
  function automatic real pick_offset(input real far_ns);
    real size;
    size = pick_ns(CLOSEST_NS, far_ns);
    return pick(0, 1) ? size : -size;
  endfunction

  // Pulse counts around the empty, low and saturated ends
  function automatic int pick_pulses();
    case (pick(0, 5))
      0:       return pick(0, 3);
      1:       return pick(4, 40);
      2:       return pick(120, LAST - 1);
      3:       return LAST;
      default: return pick(LAST + 1, 180);
    endcase
  endfunction

  // ---------------------------------------------------------------------------
  // Checks and stimulus
  // ---------------------------------------------------------------------------
  task automatic check(input string where);
    checks++;
    if (count !== expected) begin
      failures++;
      if (failures <= 10)
        $display("mismatch at %0.2f ns, %s: COUNT %b, model %0d", $realtime, where, count, expected);
    end
  endtask

  task automatic pulse();
    HIT = 1'b1;
    #(pick_ns(10.0, 40.0));
    HIT = 1'b0;
    #(pick_ns(10.0, 150.0));
    check("after a pulse");
  endtask

  task automatic pulses(input int number);
    repeat (number) pulse();
  endtask

  // HIT rises offset ns after the select line moves (before it when negative)
  task automatic near_edge(input bit on_test, input logic level, input real offset);
    real width;
    width = pick_ns(10.0, 30.0);
    fork
      begin
        #(15.0);
        if (on_test)
          TEST = level;
        else
          READY = level;
      end
      begin
        #(15.0 + offset);
        HIT = 1'b1;
        #(width);
        HIT = 1'b0;
      end
    join
    #(pick_ns(10.0, 50.0));
    check(on_test ? "HIT near a TEST edge" : "HIT near a READY edge");
  endtask

  task automatic move_test(input logic level);
    case (pick(0, 3))
      0:       near_edge(1'b1, level, pick_offset(NEAR_NS));
      1:       near_edge(1'b1, level, pick_offset(12.0));
      default: begin
        TEST = level;
        #(pick_ns(5.0, 100.0));
        check(level ? "TEST raised" : "TEST lowered");
      end
    endcase
  endtask

  task automatic move_ready(input logic level);
    if (pick(0, 1))
      near_edge(1'b0, level, pick_offset(NEAR_NS));
    else begin
      READY = level;
      #(pick_ns(5.0, 100.0));
      check(level ? "READY raised" : "READY lowered");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sessions
  // ---------------------------------------------------------------------------
  // A session is one tester visit: HIT may run while TEST is low, then TEST is
  // raised, pulses are counted while READY is high, and TEST is lowered again.
  task automatic session();
    pulses(pick(0, 3));

    case (pick(0, 4))
      0: begin
        READY = 1'b0;
        move_test(1'b1);
        pulses(pick(0, 5));
        move_ready(1'b1);
        pulses(pick_pulses());
      end
      1: begin
        READY = 1'b1;
        move_test(1'b1);
        pulses(pick(0, 60));
        move_ready(1'b0);
        pulses(pick(0, 5));
        move_ready(1'b1);
        pulses(pick_pulses());
      end
      default: begin
        READY = 1'b1;
        move_test(1'b1);
        pulses(pick_pulses());
      end
    endcase

    move_test(1'b0);
    pulses(pick(0, 2));
  endtask

  initial begin
    #(10.0);
    TEST = 1'b0;
    #(10.0);
    check("first clear");

    repeat (SESSIONS) session();

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
