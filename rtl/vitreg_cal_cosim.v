// -----------------------------------------------------------------------------
// vitreg_cal_cosim.v             vitreg_cal ports as d_cosim vectors
// -----------------------------------------------------------------------------

// vlnggen reorders separate ports, so the logic is seen through one input and
// one output vector. d_cosim maps the first node of each list to the most
// significant bit, so the node lists read in the order of the concatenations:
//   in_v  = {rst_n, cmp, clk}
//   out_v = {done, cal, code[5:0]}

module vitreg_cal_cosim (
  input  wire [2:0] in_v,
  output wire [7:0] out_v
);

  vitreg_cal logic_core (
    .clk   (in_v[0]),
    .cmp   (in_v[1]),
    .rst_n (in_v[2]),
    .code  (out_v[5:0]),
    .cal   (out_v[6]),
    .done  (out_v[7])
  );

endmodule
