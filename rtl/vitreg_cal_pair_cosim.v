// -----------------------------------------------------------------------------
// vitreg_cal_pair_cosim.v        two copies of vitreg_cal in one d_cosim
// -----------------------------------------------------------------------------

// Two d_cosim instances in one deck crash ngspice, so a deck with two
// regulators runs both copies of the logic here. Each half of a vector is one
// copy's vector of vitreg_cal_cosim, the first copy in the upper half:
//   in_v  = {in_first[11:0], in_second[11:0]}
//   out_v = {out_first[14:0], out_second[14:0]}

module vitreg_cal_pair_cosim (
  input  wire [23:0] in_v,
  output wire [29:0] out_v
);

  vitreg_cal_cosim first  (.in_v(in_v[23:12]), .out_v(out_v[29:15]));
  vitreg_cal_cosim second (.in_v(in_v[11:0]),  .out_v(out_v[14:0]));

endmodule
