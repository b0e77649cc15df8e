// Limiter crossings

module limiter
  import damsel_pkg::*;
(
  input  real  period,
  input  real  threshold,
  input  real  threshold_slope,
  input  real  ctl1_reference,
  input  real  delay,
  input  real  ctl1,
  output real  rise,
  output real  fall,
  output logic clipped
);

  // Keep the threshold just inside the sine's peaks, where the crossings still exist
  localparam real LEVEL_LIMIT = 1.0 - 1e-9;

  real level;
  real crossing;

  always_comb begin
    level = threshold + threshold_slope * (ctl1 - ctl1_reference);
    clipped = level <= -LEVEL_LIMIT || level >= LEVEL_LIMIT;
    crossing = period * $asin(clamp(level, -LEVEL_LIMIT, LEVEL_LIMIT)) / (2.0 * PI);
    rise = crossing + delay;
    fall = period / 2.0 - crossing + delay;
  end

endmodule
