`timescale 1ns/1ps

// a and g at an OTA gain of 1000 against the closed form, and the recursion that uses them
module finite_gain_test;

  `include "harness.svh"

  localparam int STEP_CYCLE = 10;
  localparam int CYCLES = 3000;
  localparam real STEP = 0.2;

  // model_finite_gain.params, in fF
  localparam real CIN = 497.6;
  localparam real CD = 497.6;
  localparam real CKEEP = 248.8;
  localparam real CDUMP = 1741.6;
  localparam real CINT = 4976.0;
  localparam real CX = 800.0;
  localparam real MU = 1.0 / 1000;

  real vin = 0.0;
  real vout;
  logic smp;

  modisc_model model (.clk(clk), .reset(reset), .vin(vin), .vout(vout), .smp(smp));

  initial #((5 + STEP_CYCLE) * 1000 + 200) vin = STEP;

  initial begin
    real cc, phase1_denominator, phase2_denominator, kept, dumped;
    real expected_a, expected_g, ideal_a;

    // With D1 = Cf1 + C1*mu, D2 = Cint + C2*mu and N = Ckeep + Cc*mu, eliminating U gives
    // a = (N*Cd + Cc*mu*(D1 - N))/(D1*D2) and g = N*Cin/(N*Cd + Cc*mu*(D1 - N)).
    cc = CKEEP + CX;
    phase1_denominator = CDUMP + CKEEP + (CIN + CD + CDUMP + CKEEP + CX) * MU;
    phase2_denominator = CINT + (CKEEP + CX + CINT) * MU;
    kept = CKEEP + cc * MU;
    dumped = cc * MU * (phase1_denominator - kept);
    expected_a = (kept * CD + dumped) / (phase1_denominator * phase2_denominator);
    expected_g = kept * CIN / (kept * CD + dumped);
    ideal_a = CD * CKEEP / (CINT * (CKEEP + CDUMP));

    model.load_parameters("tests/cases/model_finite_gain.params", 1);
    $display("closed form: a = %.15g, gain = %.15g, ideal a = %.15g", expected_a, expected_g, ideal_a);
    check(close(model.a, expected_a, 1.0e-9), "a differs from the closed form");
    check(close(model.g, expected_g, 1.0e-9), "gain differs from the closed form");
    check(model.a > 1.01 * ideal_a, "a is not above the ideal value");
    check(model.g < 0.999 * CIN / CD, "gain is not below Cin/Cd");

    #4750 reset = 1'b0;
    for (int n = 0; n < CYCLES; n++) begin
      #1000;
      check(valid(smp, vout), $sformatf("cycle %0d: smp not high or vout not finite", n));
      if (n == STEP_CYCLE + 1)
        check(close(vout, expected_a * expected_g * STEP, 1.0e-9),
              $sformatf("first step %.9g, expected a*g*step = %.9g", vout,
                        expected_a * expected_g * STEP));
    end
    $display("settled at %.9f V, expected %.9f V", vout, expected_g * STEP);
    check(close(vout, expected_g * STEP, 1.0e-6), "settled output is not g*Vin");

    verdict("finite gain");
  end

endmodule
