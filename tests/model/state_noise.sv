`timescale 1ns/1ps

// Seeded state noise: repeats for one seed, differs for another, stationary rms
module state_noise_test;

  `include "harness.svh"

  localparam int SETTLE_CYCLES = 1000;
  localparam int MEASURE_CYCLES = 65536;

  // a and state_noise of model_noise.params
  localparam real A = 1.0 / 80;
  localparam real NOISE = 1.0e-3;

  real vin = 0.0;
  real first_vout, again_vout, other_vout;
  logic first_smp, again_smp, other_smp;

  modisc_model first (.clk(clk), .reset(reset), .vin(vin), .vout(first_vout), .smp(first_smp));
  modisc_model again (.clk(clk), .reset(reset), .vin(vin), .vout(again_vout), .smp(again_smp));
  modisc_model other (.clk(clk), .reset(reset), .vin(vin), .vout(other_vout), .smp(other_smp));

  initial begin
    int repeated, differing;
    real square_sum, rms, expected_rms;

    repeated = 0;
    differing = 0;
    square_sum = 0.0;

    first.load_parameters("tests/cases/model_noise.params", 7);
    again.load_parameters("tests/cases/model_noise.params", 7);
    other.load_parameters("tests/cases/model_noise.params", 8);
    #4750 reset = 1'b0;

    for (int n = 0; n < SETTLE_CYCLES + MEASURE_CYCLES; n++) begin
      #1000;
      check(valid(first_smp, first_vout) && valid(again_smp, again_vout)
            && valid(other_smp, other_vout),
            $sformatf("cycle %0d: smp not high or vout not finite", n));
      if (first_vout == again_vout) repeated++;
      if (first_vout != other_vout) differing++;
      if (n >= SETTLE_CYCLES) square_sum += first_vout * first_vout;
    end

    rms = $sqrt(square_sum / MEASURE_CYCLES);
    expected_rms = NOISE / $sqrt(1.0 - (1.0 - A) ** 2);
    $display("seed 7 twice: %0d of %0d cycles equal; seed 8: %0d cycles differ",
             repeated, SETTLE_CYCLES + MEASURE_CYCLES, differing);
    $display("state noise %.4f mVrms, stationary %.4f mVrms", rms * 1.0e3, expected_rms * 1.0e3);
    check(repeated == SETTLE_CYCLES + MEASURE_CYCLES, "same seed did not repeat");
    check(differing > (SETTLE_CYCLES + MEASURE_CYCLES) * 0.99, "another seed gave the same noise");
    check(rms > 0.9 * expected_rms && rms < 1.1 * expected_rms, "rms off by more than 10%");

    verdict("state noise");
  end

endmodule
