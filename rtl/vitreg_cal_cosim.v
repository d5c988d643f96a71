// -----------------------------------------------------------------------------
// vitreg_cal_cosim.v             vitreg_cal ports as d_cosim vectors
// -----------------------------------------------------------------------------

// vlnggen reorders separate ports, so the logic is seen through one input and
// one output vector. d_cosim maps the first node of each list to the most
// significant bit, so the node lists read in the order of the concatenations:
//   in_v  = {rst_n, cmp, clk, track, follow, done_in, code_in[5:0]}
//   out_v = {done, cal, cmpen, code[5:0], trim[5:0]}

module vitreg_cal_cosim #(
  parameter integer TRACK_PERIOD = 65536
) (
  input  wire [11:0] in_v,
  output wire [14:0] out_v
);

  vitreg_cal #(.TRACK_PERIOD(TRACK_PERIOD)) logic_core (
    .code_in (in_v[5:0]),
    .done_in (in_v[6]),
    .follow  (in_v[7]),
    .track   (in_v[8]),
    .clk     (in_v[9]),
    .cmp     (in_v[10]),
    .rst_n   (in_v[11]),
    .trim    (out_v[5:0]),
    .code    (out_v[11:6]),
    .cmpen   (out_v[12]),
    .cal     (out_v[13]),
    .done    (out_v[14])
  );

endmodule
