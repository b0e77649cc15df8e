// XOR toggles

module xor_gate
  import damsel_pkg::*;
(
  input  real  period,
  input  real  a_rise,
  input  real  a_fall,
  input  real  b_rise,
  input  real  b_fall,
  input  real  a_rise_delay,
  input  real  a_fall_delay,
  input  real  b_rise_delay,
  input  real  b_fall_delay,
  output real  x_time [EDGES],
  output logic x_rising [EDGES]
);

  localparam int A_RISE = 0;
  localparam int A_FALL = 1;
  localparam int B_RISE = 2;
  localparam int B_FALL = 3;

  real  phase [EDGES];
  int   rank [EDGES];
  logic x_before;

  always_comb begin
    // Delay each toggle by the offset of its own input edge
    x_time[A_RISE] = a_rise + a_rise_delay;
    x_time[A_FALL] = a_fall + a_fall_delay;
    x_time[B_RISE] = b_rise + b_rise_delay;
    x_time[B_FALL] = b_fall + b_fall_delay;

    // Sort the toggles by phase, ties in input order
    for (int i = 0; i < EDGES; i++) phase[i] = wrap(x_time[i], period);
    for (int i = 0; i < EDGES; i++) begin
      rank[i] = 0;
      for (int j = 0; j < EDGES; j++)
        if (phase[j] < phase[i] || (phase[j] == phase[i] && j < i)) rank[i]++;
    end

    // An input is high before the first toggle when its fall comes before its rise
    x_before = (rank[A_FALL] < rank[A_RISE]) ^ (rank[B_FALL] < rank[B_RISE]);

    // Take the direction of each toggle from how many toggles precede it
    for (int i = 0; i < EDGES; i++) x_rising[i] = x_before ^ !rank[i][0];
  end

endmodule
