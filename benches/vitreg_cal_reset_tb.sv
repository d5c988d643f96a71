// -----------------------------------------------------------------------------
// vitreg_cal_reset_tb.sv         reset and sequence test of vitreg_cal
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module vitreg_cal_reset_tb;

  localparam int      TRACK_PERIOD = 8;
  localparam realtime PERIOD       = 1000.0;

  logic       clk     = 1'b0;
  logic       rst_n;
  logic       track   = 1'b0;
  logic       follow  = 1'b0;
  logic       done_in = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic       cmp;
  logic [5:0] trim;
  logic [5:0] code;
  logic       cal;
  logic       cmpen;
  logic       done;

  vitreg_cal #(.TRACK_PERIOD(TRACK_PERIOD)) dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .cmp     (cmp),
    .track   (track),
    .follow  (follow),
    .done_in (done_in),
    .code_in (code_in),
    .trim    (trim),
    .code    (code),
    .cal     (cal),
    .cmpen   (cmpen),
    .done    (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // comparator stand-in
  // ---------------------------------------------------------------------------

  // VREF and VBG in half trim steps. The half-step segment is in while cal is
  // low, and cmp is held low while cmpen is low. An unknown trim gives an
  // unknown cmp, as a floating trim switch would.
  logic signed [9:0] vbg_half = 10'sd39;
  logic signed [9:0] vref_half;

  assign vref_half = $signed({3'b000, trim, 1'b0}) + $signed({9'b0, ~cal});
  assign cmp       = cmpen & (vref_half > vbg_half);

  // ---------------------------------------------------------------------------
  // trace
  // ---------------------------------------------------------------------------

  // Inputs as the logic saw them at the rising edge, outputs half a cycle
  // later. The script changes inputs only at falling edges, after the print.
  logic [10:0] seen;
  int          edge_index;

  always @(posedge clk) seen <= {rst_n, cmp, track, follow, done_in, code_in};

  task automatic tick(input int count = 1);
    repeat (count) begin
      @(negedge clk);
      edge_index++;
      $display("edge %0d rst_n=%b cmp=%b track=%b follow=%b done_in=%b code_in=%b trim=%b code=%b cal=%b cmpen=%b done=%b",
               edge_index, seen[10], seen[9], seen[8], seen[7], seen[6], seen[5:0],
               trim, code, cal, cmpen, done);
    end
  endtask

  task automatic scenario(input string name, input int expect_code, input int vbg,
                          input bit track_level, input bit follow_level);
    rst_n      = 1'b0;
    track      = track_level;
    follow     = follow_level;
    done_in    = 1'b0;
    code_in    = 6'd0;
    vbg_half   = 10'(vbg);
    edge_index = 0;
    $display("scenario %s expect=%0d", name, expect_code);
    tick(2);
    rst_n = 1'b1;
  endtask

  // A leader keeps a code one edge before its done rises.
  task automatic leader_done(input logic [5:0] kept);
    code_in = kept;
    tick();
    done_in = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // scenarios
  // ---------------------------------------------------------------------------

  initial begin
    $display("resettest start");

    // rst_n falls 1 ns in, before the first clock edge. Driving it low at
    // time 0 would race the always blocks, which could miss the edge and keep
    // every register unknown in a way that silicon never sees.
    #1;
    $display("initial trim=%b code=%b cal=%b cmpen=%b done=%b", trim, code, cal, cmpen, done);

    // search
    scenario("search_19", 19, 39, 1'b0, 1'b0);
    tick(40);
    scenario("search_0", 0, -3, 1'b0, 1'b0);
    tick(30);
    scenario("search_63", 63, 140, 1'b0, 1'b0);
    tick(30);
    scenario("search_42", 42, 85, 1'b0, 1'b0);
    tick(30);

    // resets in mid-search, after an odd and an even edge
    scenario("reset_odd_slot", 19, 39, 1'b0, 1'b0);
    tick(15);
    rst_n = 1'b0;
    tick(2);
    rst_n = 1'b1;
    tick(30);
    scenario("reset_even_slot", 42, 85, 1'b0, 1'b0);
    tick(16);
    rst_n = 1'b0;
    tick(2);
    rst_n = 1'b1;
    tick(30);
    scenario("reset_after_done", 19, 39, 1'b0, 1'b0);
    tick(30);
    rst_n = 1'b0;
    tick(2);
    rst_n = 1'b1;
    tick(30);

    // tracking: still, three steps up, seven down
    scenario("track_moves", 15, 39, 1'b1, 1'b0);
    tick(25 + 6 * TRACK_PERIOD);
    vbg_half = 10'sd45;
    tick(10 * TRACK_PERIOD);
    vbg_half = 10'sd30;
    tick(18 * TRACK_PERIOD);

    // tracking into the ends of the range
    scenario("track_floor", 0, 5, 1'b1, 1'b0);
    tick(25 + 2 * TRACK_PERIOD);
    vbg_half = -10'sd5;
    tick(12 * TRACK_PERIOD);
    scenario("track_ceiling", 63, 123, 1'b1, 1'b0);
    tick(25 + 2 * TRACK_PERIOD);
    vbg_half = 10'sd200;
    tick(12 * TRACK_PERIOD);

    // track raised after done
    scenario("track_late", 20, 39, 1'b0, 1'b0);
    tick(30);
    vbg_half = 10'sd41;
    track    = 1'b1;
    tick(8 * TRACK_PERIOD);

    // follower: copy, new code, one-edge code, leader reset, powered down
    scenario("follow_leader", 26, 39, 1'b0, 1'b1);
    tick(20);
    leader_done(6'd23);
    tick(10);
    code_in = 6'd24;
    tick(10);
    code_in = 6'd31;
    tick();
    code_in = 6'd28;
    tick(10);
    done_in = 1'b0;
    code_in = 6'd32;
    tick(30);
    leader_done(6'd26);
    tick(10);
    done_in = 1'b0;
    code_in = 6'd0;
    tick(20);

    // follower: a code shown for one edge as done_in rises
    scenario("follow_glitch", 23, 39, 1'b0, 1'b1);
    code_in = 6'd23;
    tick(20);
    code_in = 6'd45;
    done_in = 1'b1;
    tick();
    code_in = 6'd23;
    tick(12);

    // follower: a leader that never finishes
    scenario("follow_timeout", 19, 39, 1'b0, 1'b1);
    tick(280);

    // follower with track high: one copy, then its own tracking
    scenario("follow_track", 25, 51, 1'b1, 1'b1);
    tick(15);
    leader_done(6'd23);
    tick(10);
    code_in = 6'd20;
    tick(10 * TRACK_PERIOD);

    $display("resettest end");
    $finish;
  end

endmodule
