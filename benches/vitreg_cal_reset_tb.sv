// -----------------------------------------------------------------------------
// vitreg_cal_reset_tb.sv         reset test of vitreg_cal in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module vitreg_cal_reset_tb;

  localparam int          TARGET_CODE  = 19;
  localparam int          SEARCH_EDGES = 25;
  localparam int          HOLD_EDGES   = 20;
  localparam realtime     PERIOD       = 1000.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [5:0] code;
  logic       cal;
  logic       done;

  vitreg_cal dut (
    .clk   (clk),
    .rst_n (rst_n),
    .cmp   (cmp),
    .code  (code),
    .cal   (cal),
    .done  (done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Comparator stand-in: VREF rises with the code and crosses VBG just above
  // TARGET_CODE. An unknown code gives an unknown cmp, as a floating trim
  // switch would.
  always_comb cmp = (code > 6'(TARGET_CODE));

  // ---------------------------------------------------------------------------
  // checkpoints
  // ---------------------------------------------------------------------------

  task automatic checkpoint(input string phase, input int edge_count);
    $display("checkpoint %s %0d code=%b cal=%b done=%b", phase, edge_count, code, cal, done);
  endtask

  // Outputs are sampled at the falling clock edge, half a cycle after the
  // rising edge that last changed them.
  initial begin
    $display("resettest start");

    // rst_n falls 1 ns in, before the first clock edge. Driving it low at
    // time 0 would race the always blocks, which could miss the edge and keep
    // every register unknown in a way that silicon never sees.
    #1;
    $display("initial code=%b cal=%b done=%b", code, cal, done);
    rst_n = 1'b0;

    repeat (3) @(negedge clk);
    checkpoint("in_reset", 0);

    rst_n = 1'b1;
    for (int edge_count = 1; edge_count <= SEARCH_EDGES + HOLD_EDGES; edge_count++) begin
      @(negedge clk);
      if (edge_count <= 2)
        checkpoint("synchroniser", edge_count);
      else if (edge_count <= 12)
        checkpoint("settle", edge_count);
      else if (edge_count <= 24)
        checkpoint("search", edge_count);
      else
        checkpoint("hold", edge_count);
    end

    $display("final code=%0d target=%0d", code, TARGET_CODE);
    $display("resettest end");
    $finish;
  end

endmodule
