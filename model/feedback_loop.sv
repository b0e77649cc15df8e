// Sensing filter, ota and integrator

module feedback_loop
  import damsel_pkg::*;
(
  input  logic clk,
  input  logic reset,
  input  real  period,
  input  real  duty,
  input  real  gain,
  input  real  target,
  input  real  current_limit,
  input  real  capacitance,
  input  real  pole1,
  input  real  pole2,
  input  real  ctl_start,
  input  real  ctl_min,
  input  real  ctl_max,
  output real  ctl
);

  real  filter1;
  real  filter2;
  logic primed;
  real  next_filter1;
  real  next_filter2;
  real  current;
  real  next_ctl;

  always_comb begin
    // Start both filters at the first cycle's duty, as if the loop had been open until then
    next_filter1 = primed ? filter1 : duty;
    next_filter2 = primed ? filter2 : duty;

    // Filter the sensed duty through both poles
    next_filter1 += (duty - next_filter1) * (1.0 - $exp(-period / pole1));
    next_filter2 += (next_filter1 - next_filter2) * (1.0 - $exp(-period / pole2));

    // Integrate the ota current on the capacitor
    current = current_limit * $tanh(gain * (next_filter2 - target) / current_limit);
    next_ctl = clamp(ctl + current * period / capacitance, ctl_min, ctl_max);
  end

  always_ff @(posedge clk)
    if (reset) begin
      primed <= 1'b0;
      filter1 <= 0.0;
      filter2 <= 0.0;
      ctl <= ctl_start;
    end else begin
      primed <= 1'b1;
      filter1 <= next_filter1;
      filter2 <= next_filter2;
      ctl <= next_ctl;
    end

endmodule
