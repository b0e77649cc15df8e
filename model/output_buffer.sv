// Output buffer edges

module output_buffer
  import damsel_pkg::*;
(
  input  real  x_time [EDGES],
  input  logic x_rising [EDGES],
  input  real  delay [EDGES],
  input  logic inverts,
  output real  out_time [EDGES],
  output logic out_rising [EDGES]
);

  // Delay each X toggle by the offset of the input edge that made it
  // The XOR's toggles from A's rise and from A's fall leave it through different pairs, so their shapes,
  // and the output's delay after them, differ.
  always_comb
    for (int i = 0; i < EDGES; i++) begin
      out_time[i] = x_time[i] + delay[i];
      out_rising[i] = x_rising[i] ^ inverts;
    end

endmodule
