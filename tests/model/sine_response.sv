`timescale 1ns/1ps

// 10 kHz sine against a*g/(1 - (1 - a)*z^-1)
module sine_response_test;

  `include "harness.svh"

  localparam real PI = 3.141592653589793;
  localparam real AMPLITUDE = 0.1;
  localparam real FREQUENCY = 10.0e3;
  localparam real SAMPLE_RATE = 1.0e6;
  localparam int SETTLE_CYCLES = 2000;
  localparam int MEASURE_CYCLES = 1000;

  // a and g of model_ideal.params
  localparam real A = 1.0 / 80;
  localparam real G = 1.0;

  real vin = 0.0;
  real vout;
  logic smp;

  modisc_model model (.clk(clk), .reset(reset), .vin(vin), .vout(vout), .smp(smp));

  initial begin
    real omega, sine_sum, cosine_sum;
    real magnitude, phase, expected_magnitude, expected_phase;

    omega = 2.0 * PI * FREQUENCY / SAMPLE_RATE;
    sine_sum = 0.0;
    cosine_sum = 0.0;

    model.load_parameters("tests/cases/model_ideal.params", 1);
    #4750 reset = 1'b0;

    // vin for the sampling edge of cycle n + 1 is set in phase 2 of cycle n
    for (int n = 0; n < SETTLE_CYCLES + MEASURE_CYCLES; n++) begin
      #1000;
      check(valid(smp, vout), $sformatf("cycle %0d: smp not high or vout not finite", n));
      if (n >= SETTLE_CYCLES) begin
        sine_sum += vout * $sin(omega * n);
        cosine_sum += vout * $cos(omega * n);
      end
      vin = AMPLITUDE * $sin(omega * (n + 1));
    end

    magnitude = 2.0 * $sqrt(sine_sum * sine_sum + cosine_sum * cosine_sum) / MEASURE_CYCLES
                / AMPLITUDE;
    phase = $atan2(cosine_sum, sine_sum);
    expected_magnitude = A * G / $sqrt((1.0 - (1.0 - A) * $cos(omega)) ** 2
                                       + ((1.0 - A) * $sin(omega)) ** 2);
    expected_phase = -$atan2((1.0 - A) * $sin(omega), 1.0 - (1.0 - A) * $cos(omega));

    $display("10 kHz: magnitude %.6f, expected %.6f; phase %.4f rad, expected %.4f rad",
             magnitude, expected_magnitude, phase, expected_phase);
    check(magnitude > 0.995 * expected_magnitude && magnitude < 1.005 * expected_magnitude,
          "magnitude off by more than 0.5%");
    check(phase > expected_phase - 0.01 && phase < expected_phase + 0.01,
          "phase off by more than 0.01 rad");

    verdict("sine response");
  end

endmodule
