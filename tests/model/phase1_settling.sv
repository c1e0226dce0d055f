`timescale 1ns/1ps

// a and g with phase 1 left 5% short of its end (model_phase1.params), against figures worked by hand, and the
// step that they give
module phase1_settling_test;

  `include "harness.svh"

  localparam int STEP_CYCLE = 10;
  localparam int CYCLES = 2000;
  localparam real STEP = 0.2;

  // Cf1 = 6, C1 = 16 and Cc = 5 fF at an OTA gain of 1e9, so phase 1 ends at U = (Vin - V)/2 and falls short by
  // d = 0.05*(V - U). X takes (Cc*Cf1/C1 - Ckeep)*d = 0.875*d fF more away, so W = V + U/40 - 0.875/40*d:
  // a = 1/80 + 0.021875*0.05*1.5 = 0.014140625 and a*g = (1/40 + 0.021875*0.05)/2 = 0.013046875.
  localparam real EXPECTED_A = 0.014140625;
  localparam real EXPECTED_G = 0.013046875 / 0.014140625;

  real vin = 0.0;
  real vout;
  logic smp;

  modisc_model model (.clk(clk), .reset(reset), .vin(vin), .vout(vout), .smp(smp));

  initial #((5 + STEP_CYCLE) * 1000 + 200) vin = STEP;

  initial begin
    model.load_parameters("tests/cases/model_phase1.params", 1);
    $display("a = %.12g against %.12g, gain = %.12g against %.12g", model.a, EXPECTED_A, model.g, EXPECTED_G);
    check(close(model.a, EXPECTED_A, 1.0e-6), "a differs from the figure worked by hand");
    check(close(model.g, EXPECTED_G, 1.0e-6), "gain differs from the figure worked by hand");

    #4750 reset = 1'b0;
    for (int n = 0; n < CYCLES; n++) begin
      #1000;
      check(valid(smp, vout), $sformatf("cycle %0d: smp not high or vout not finite", n));
      if (n == STEP_CYCLE + 1)
        check(close(vout, EXPECTED_A * EXPECTED_G * STEP, 1.0e-6),
              $sformatf("first step %.9g, expected a*g*step = %.9g", vout, EXPECTED_A * EXPECTED_G * STEP));
    end
    check(close(vout, EXPECTED_G * STEP, 1.0e-6), $sformatf("settled output %.9g is not g*Vin", vout));

    verdict("phase-1 settling");
  end

endmodule
