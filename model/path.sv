// Direct or delayed path

module path
  import damsel_pkg::*;
(
  input  int  points,
  input  real table_ctl2 [MAX_POINTS],
  input  real table_rise [MAX_POINTS],
  input  real table_fall [MAX_POINTS],
  input  real ctl2,
  input  real in_rise,
  input  real in_fall,
  output real out_rise,
  output real out_fall
);

  always_comb begin
    out_rise = in_rise + interpolate(points, table_ctl2, table_rise, ctl2);
    out_fall = in_fall + interpolate(points, table_ctl2, table_fall, ctl2);
  end

endmodule
