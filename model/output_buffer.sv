// Output buffer edges

module output_buffer
  import damsel_pkg::*;
(
  input  real  x_time [EDGES],
  input  logic x_rising [EDGES],
  input  real  rise_delay,
  input  real  fall_delay,
  input  logic inverts,
  output real  out_time [EDGES],
  output logic out_rising [EDGES]
);

  always_comb
    for (int i = 0; i < EDGES; i++) begin
      out_time[i] = x_time[i] + (x_rising[i] ? rise_delay : fall_delay);
      out_rising[i] = x_rising[i] ^ inverts;
    end

endmodule
