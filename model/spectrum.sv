// Output spectrum from edge times

module spectrum
  import damsel_pkg::*;
(
  input  logic clk,
  input  logic reset,
  input  logic enable,
  input  real  period,
  input  int   window,
  input  real  times [EDGES],
  input  logic rising [EDGES],
  output real  at_fin,
  output real  at_2fin,
  output real  at_4fin
);

  localparam int ORDERS = 3;
  localparam int ORDER [ORDERS] = '{1, 2, 4};

  real sum_real [ORDERS];
  real sum_imag [ORDERS];
  real cycle_real [ORDERS];
  real cycle_imag [ORDERS];
  real magnitude [ORDERS];
  real angle;
  real step;

  // Sum each edge's step as s * exp(-j 2 pi k fin t), only inside the window to save the run time
  always_comb begin
    angle = 0.0;
    step = 0.0;
    for (int k = 0; k < ORDERS; k++) begin
      cycle_real[k] = 0.0;
      cycle_imag[k] = 0.0;
      if (enable)
        for (int i = 0; i < EDGES; i++) begin
          angle = 2.0 * PI * ORDER[k] * times[i] / period;
          step = rising[i] ? 1.0 : -1.0;
          cycle_real[k] += step * $cos(angle);
          cycle_imag[k] -= step * $sin(angle);
        end
    end
  end

  always_ff @(posedge clk)
    for (int k = 0; k < ORDERS; k++)
      if (reset) begin
        sum_real[k] <= 0.0;
        sum_imag[k] <= 0.0;
      end else if (enable) begin
        sum_real[k] <= sum_real[k] + cycle_real[k];
        sum_imag[k] <= sum_imag[k] + cycle_imag[k];
      end

  // Scale to the Fourier coefficient of a unit rectangular wave
  always_comb
    for (int k = 0; k < ORDERS; k++)
      magnitude[k] = $sqrt(sum_real[k] ** 2 + sum_imag[k] ** 2) / (2.0 * PI * ORDER[k] * window);

  assign at_fin = magnitude[0];
  assign at_2fin = magnitude[1];
  assign at_4fin = magnitude[2];

endmodule
