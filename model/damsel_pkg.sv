// DAMSEL model definitions

package damsel_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam real INFINITY = $bitstoreal(64'h7ff0_0000_0000_0000);

  // Table points and output edges a cycle
  localparam int MAX_POINTS = 16;
  localparam int EDGES = 4;

  // Print a spur more than 240 dB down as infinite, since the edge sums round near 290 dB
  localparam real SPUR_FLOOR = 1e-12;

  function automatic real clamp(input real value, input real low, input real high);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  function automatic real wrap(input real time_, input real period);
    return time_ - period * $floor(time_ / period);
  endfunction

  function automatic real duty_of(input real rise, input real fall, input real period);
    return wrap(fall - rise, period) / period;
  endfunction

  // Take the high fraction from the edges of one period
  function automatic real high_fraction(input real times [EDGES], input logic rising [EDGES],
                                        input real period);
    real high_time = 0.0;
    for (int i = 0; i < EDGES; i++) high_time += rising[i] ? -times[i] : times[i];
    return wrap(high_time, period) / period;
  endfunction

  // Interpolate linearly, flat outside the table
  function automatic real interpolate(input int count, input real x [MAX_POINTS],
                                      input real y [MAX_POINTS], input real at);
    if (at <= x[0]) return y[0];
    for (int i = 1; i < count; i++)
      if (at < x[i]) return y[i-1] + (y[i] - y[i-1]) * (at - x[i-1]) / (x[i] - x[i-1]);
    return y[count-1];
  endfunction

  // Compare the carrier with a spur in dB
  function automatic real spur_dbc(input real carrier, input real spur);
    if (carrier == 0.0) return -INFINITY;
    if (spur <= SPUR_FLOOR * carrier) return INFINITY;
    return 20.0 * $log10(carrier / spur);
  endfunction

endpackage
