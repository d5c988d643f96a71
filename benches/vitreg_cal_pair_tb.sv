// -----------------------------------------------------------------------------
// vitreg_cal_pair_tb.sv          replay of sampled pair pins in Icarus
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module vitreg_cal_pair_tb;

  localparam int SHOWN = 10;

  // {rst_n, cmp, track, follow, done_in, code_in[5:0]}
  typedef logic [10:0] inputs_t;
  // {done, cal, cmpen, code[5:0], trim[5:0]}
  typedef logic [14:0] outputs_t;

  logic     clk = 1'b0;
  inputs_t  first_in  = '1;
  inputs_t  second_in = '1;
  outputs_t first_expected;
  outputs_t second_expected;
  outputs_t first_out;
  outputs_t second_out;

  // ---------------------------------------------------------------------------
  // two copies of the logic
  // ---------------------------------------------------------------------------

  vitreg_cal first (
    .clk     (clk),
    .rst_n   (first_in[10]),
    .cmp     (first_in[9]),
    .track   (first_in[8]),
    .follow  (first_in[7]),
    .done_in (first_in[6]),
    .code_in (first_in[5:0]),
    .done    (first_out[14]),
    .cal     (first_out[13]),
    .cmpen   (first_out[12]),
    .code    (first_out[11:6]),
    .trim    (first_out[5:0])
  );

  vitreg_cal second (
    .clk     (clk),
    .rst_n   (second_in[10]),
    .cmp     (second_in[9]),
    .track   (second_in[8]),
    .follow  (second_in[7]),
    .done_in (second_in[6]),
    .code_in (second_in[5:0]),
    .done    (second_out[14]),
    .cal     (second_out[13]),
    .cmpen   (second_out[12]),
    .code    (second_out[11:6]),
    .trim    (second_out[5:0])
  );

  // ---------------------------------------------------------------------------
  // replay
  // ---------------------------------------------------------------------------

  string path;
  int    file;
  int    edges;
  int    first_errors;
  int    second_errors;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("error: no +vectors=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end

    edges         = 0;
    first_errors  = 0;
    second_errors = 0;

    // Inputs start high, so that a low rst_n on the first line is a falling
    // edge and resets both copies from unknown registers.
    #100;
    while ($fscanf(file, "%b %b %b %b\n", first_in, first_expected,
                   second_in, second_expected) == 4) begin
      #400 clk = 1'b1;
      #100;
      edges++;
      if (first_out !== first_expected) begin
        first_errors++;
        if (first_errors <= SHOWN)
          $display("first edge %0d: expected %b, RTL %b", edges, first_expected, first_out);
      end
      if (second_out !== second_expected) begin
        second_errors++;
        if (second_errors <= SHOWN)
          $display("second edge %0d: expected %b, RTL %b", edges, second_expected, second_out);
      end
      #400 clk = 1'b0;
    end
    $fclose(file);

    $display("edges = %0d", edges);
    $display("first_errors = %0d", first_errors);
    $display("second_errors = %0d", second_errors);
    $display("replay end");
    $finish;
  end

endmodule
