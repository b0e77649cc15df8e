// DAMSEL doubler model

module damsel_model
  import damsel_pkg::*;
(
  input  logic clk,
  input  logic reset,

  // Run
  input  real  fin,
  input  int   cycles,
  input  int   window,

  // Limiter and sense cell
  input  real  limiter_threshold,
  input  real  limiter_threshold_slope,
  input  real  limiter_ctl1,
  input  real  limiter_delay,
  input  real  sense_rise,
  input  real  sense_fall,

  // Direct and delayed paths against ctl2
  input  int   path_points,
  input  real  path_ctl2 [MAX_POINTS],
  input  real  direct_rise [MAX_POINTS],
  input  real  direct_fall [MAX_POINTS],
  input  real  delayed_rise [MAX_POINTS],
  input  real  delayed_fall [MAX_POINTS],

  // XOR and output buffer
  input  real  xor_a_rise,
  input  real  xor_a_fall,
  input  real  xor_b_rise,
  input  real  xor_b_fall,
  input  real  cml_a_rise,
  input  real  cml_a_fall,
  input  real  cml_b_rise,
  input  real  cml_b_fall,
  input  logic cml_inverts,
  input  real  cmos_a_rise,
  input  real  cmos_a_fall,
  input  real  cmos_b_rise,
  input  real  cmos_b_fall,
  input  logic cmos_inverts,

  // Duty loop
  input  real  duty_gain,
  input  real  duty_target,
  input  real  duty_current_limit,
  input  real  duty_capacitance,
  input  real  duty_pole1,
  input  real  duty_pole2,
  input  real  ctl1_start,
  input  real  ctl1_min,
  input  real  ctl1_max,

  // Delay loop
  input  real  delay_gain,
  input  real  delay_target,
  input  real  delay_current_limit,
  input  real  delay_capacitance,
  input  real  delay_pole1,
  input  real  delay_pole2,
  input  real  ctl2_start,
  input  real  ctl2_min,
  input  real  ctl2_max,

  // Results
  output real  fin_dbc,
  output real  cml_fin_dbc,
  output real  cmos_fin_dbc,
  output real  f4_dbc,
  output real  ctl1,
  output real  ctl2,
  output real  limiter_duty,
  output real  sense_duty,
  output real  cmos_duty,
  output real  cml_duty,
  output logic settled,
  output logic clipped
);

  // Settling is judged on the loops' movement over the last tenth of the run
  localparam real SETTLED_MOVE = 1e-6;

  real  period;
  int   cycle;
  int   watch_cycles;
  logic measuring;
  logic watching;

  assign period = 1.0 / fin;
  assign watch_cycles = cycles >= 10 ? cycles / 10 : 1;
  assign measuring = cycle >= cycles - window;
  assign watching = cycle >= cycles - watch_cycles;

  // Cross the limiter's threshold, with every edge time taken from the start of its input cycle
  real  lim_rise;
  real  lim_fall;
  logic lim_clipped;

  limiter input_limiter (
    .period          (period),
    .threshold       (limiter_threshold),
    .threshold_slope (limiter_threshold_slope),
    .ctl1_reference  (limiter_ctl1),
    .delay           (limiter_delay),
    .ctl1            (ctl1),
    .rise            (lim_rise),
    .fall            (lim_fall),
    .clipped         (lim_clipped)
  );

  // Delay the limiter's edges through the sense cell
  real t1_rise;
  real t1_fall;

  assign t1_rise = lim_rise + sense_rise;
  assign t1_fall = lim_fall + sense_fall;

  // Make A and B through the direct and delayed paths
  real a_rise;
  real a_fall;
  real b_rise;
  real b_fall;

  path direct_path (
    .points     (path_points),
    .table_ctl2 (path_ctl2),
    .table_rise (direct_rise),
    .table_fall (direct_fall),
    .ctl2       (ctl2),
    .in_rise    (lim_rise),
    .in_fall    (lim_fall),
    .out_rise   (a_rise),
    .out_fall   (a_fall)
  );

  path delayed_path (
    .points     (path_points),
    .table_ctl2 (path_ctl2),
    .table_rise (delayed_rise),
    .table_fall (delayed_fall),
    .ctl2       (ctl2),
    .in_rise    (lim_rise),
    .in_fall    (lim_fall),
    .out_rise   (b_rise),
    .out_fall   (b_fall)
  );

  // Combine A and B
  real  x_time [EDGES];
  logic x_rising [EDGES];

  xor_gate combiner (
    .period       (period),
    .a_rise       (a_rise),
    .a_fall       (a_fall),
    .b_rise       (b_rise),
    .b_fall       (b_fall),
    .a_rise_delay (xor_a_rise),
    .a_fall_delay (xor_a_fall),
    .b_rise_delay (xor_b_rise),
    .b_fall_delay (xor_b_fall),
    .x_time       (x_time),
    .x_rising     (x_rising)
  );

  // Buffer X to both outputs
  real  cml_time [EDGES];
  logic cml_rising [EDGES];
  real  cmos_time [EDGES];
  logic cmos_rising [EDGES];

  output_buffer cml_output (
    .x_time     (x_time),
    .x_rising   (x_rising),
    .delay      ('{cml_a_rise, cml_a_fall, cml_b_rise, cml_b_fall}),
    .inverts    (cml_inverts),
    .out_time   (cml_time),
    .out_rising (cml_rising)
  );

  output_buffer cmos_output (
    .x_time     (x_time),
    .x_rising   (x_rising),
    .delay      ('{cmos_a_rise, cmos_a_fall, cmos_b_rise, cmos_b_fall}),
    .inverts    (cmos_inverts),
    .out_time   (cmos_time),
    .out_rising (cmos_rising)
  );

  // Take this cycle's duties
  real cycle_limiter_duty;
  real cycle_sense_duty;
  real cycle_cml_duty;
  real cycle_cmos_duty;

  assign cycle_limiter_duty = duty_of(lim_rise, lim_fall, period);
  assign cycle_sense_duty = duty_of(t1_rise, t1_fall, period);
  assign cycle_cml_duty = high_fraction(cml_time, cml_rising, period);
  assign cycle_cmos_duty = high_fraction(cmos_time, cmos_rising, period);

  // Close the duty loop on the sense cell
  feedback_loop duty_loop (
    .clk           (clk),
    .reset         (reset),
    .period        (period),
    .duty          (cycle_sense_duty),
    .gain          (duty_gain),
    .target        (duty_target),
    .current_limit (duty_current_limit),
    .capacitance   (duty_capacitance),
    .pole1         (duty_pole1),
    .pole2         (duty_pole2),
    .ctl_start     (ctl1_start),
    .ctl_min       (ctl1_min),
    .ctl_max       (ctl1_max),
    .ctl           (ctl1)
  );

  // Close the delay loop on the CMOS output
  feedback_loop delay_loop (
    .clk           (clk),
    .reset         (reset),
    .period        (period),
    .duty          (cycle_cmos_duty),
    .gain          (delay_gain),
    .target        (delay_target),
    .current_limit (delay_current_limit),
    .capacitance   (delay_capacitance),
    .pole1         (delay_pole1),
    .pole2         (delay_pole2),
    .ctl_start     (ctl2_start),
    .ctl_min       (ctl2_min),
    .ctl_max       (ctl2_max),
    .ctl           (ctl2)
  );

  // Take both spectra over the last window cycles
  real cml_at_fin;
  real cml_at_2fin;
  real cmos_at_fin;
  real cmos_at_2fin;
  real cmos_at_4fin;

  spectrum cml_spectrum (
    .clk     (clk),
    .reset   (reset),
    .enable  (measuring),
    .period  (period),
    .window  (window),
    .times   (cml_time),
    .rising  (cml_rising),
    .at_fin  (cml_at_fin),
    .at_2fin (cml_at_2fin),
    .at_4fin ()
  );

  spectrum cmos_spectrum (
    .clk     (clk),
    .reset   (reset),
    .enable  (measuring),
    .period  (period),
    .window  (window),
    .times   (cmos_time),
    .rising  (cmos_rising),
    .at_fin  (cmos_at_fin),
    .at_2fin (cmos_at_2fin),
    .at_4fin (cmos_at_4fin)
  );

  assign cml_fin_dbc = spur_dbc(cml_at_2fin, cml_at_fin);
  assign cmos_fin_dbc = spur_dbc(cmos_at_2fin, cmos_at_fin);
  assign fin_dbc = cml_fin_dbc < cmos_fin_dbc ? cml_fin_dbc : cmos_fin_dbc;
  assign f4_dbc = spur_dbc(cmos_at_2fin, cmos_at_4fin);

  // Step the cycle, keep its duties and watch the loops settle
  real ctl1_low;
  real ctl1_high;
  real ctl2_low;
  real ctl2_high;

  always_ff @(posedge clk)
    if (reset) begin
      cycle <= 0;
      clipped <= 1'b0;
      limiter_duty <= 0.0;
      sense_duty <= 0.0;
      cml_duty <= 0.0;
      cmos_duty <= 0.0;
      ctl1_low <= INFINITY;
      ctl1_high <= -INFINITY;
      ctl2_low <= INFINITY;
      ctl2_high <= -INFINITY;
    end else begin
      cycle <= cycle + 1;
      clipped <= clipped | lim_clipped;
      limiter_duty <= cycle_limiter_duty;
      sense_duty <= cycle_sense_duty;
      cml_duty <= cycle_cml_duty;
      cmos_duty <= cycle_cmos_duty;
      if (watching) begin
        ctl1_low <= ctl1 < ctl1_low ? ctl1 : ctl1_low;
        ctl1_high <= ctl1 > ctl1_high ? ctl1 : ctl1_high;
        ctl2_low <= ctl2 < ctl2_low ? ctl2 : ctl2_low;
        ctl2_high <= ctl2 > ctl2_high ? ctl2 : ctl2_high;
      end
    end

  // Count the final values too, which the last cycle's update made
  real  ctl1_move;
  real  ctl2_move;
  logic on_clamp;

  assign ctl1_move = (ctl1 > ctl1_high ? ctl1 : ctl1_high) - (ctl1 < ctl1_low ? ctl1 : ctl1_low);
  assign ctl2_move = (ctl2 > ctl2_high ? ctl2 : ctl2_high) - (ctl2 < ctl2_low ? ctl2 : ctl2_low);
  assign on_clamp = ctl1 == ctl1_min || ctl1 == ctl1_max || ctl2 == ctl2_min || ctl2 == ctl2_max;
  assign settled = ctl1_move < SETTLED_MOVE && ctl2_move < SETTLED_MOVE && !on_clamp;

endmodule
