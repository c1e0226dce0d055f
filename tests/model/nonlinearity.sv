`timescale 1ns/1ps

// Held output of DC inputs against y = V - K*(vx_square*V^2 + vx_cube*V^3)
module nonlinearity_test;

  `include "harness.svh"

  localparam int SETTLE_CYCLES = 2500;

  // model_nonlinear.params, capacitors in fF; model_nonlinear_ideal_gain.params has A = 1e9
  localparam real CIN = 497.6;
  localparam real CD = 497.6;
  localparam real CKEEP = 248.8;
  localparam real CDUMP = 1741.6;
  localparam real CX = 800.0;
  localparam real OFFSET = 1.0e-3;
  localparam real VX_SQUARE = 0.01;
  localparam real VX_CUBE = -0.02;

  real vin = 0.0;
  real low_gain_vout, ideal_vout;
  logic low_gain_smp, ideal_smp;

  modisc_model low_gain (.clk(clk), .reset(reset), .vin(vin), .vout(low_gain_vout), .smp(low_gain_smp));
  modisc_model ideal (.clk(clk), .reset(reset), .vin(vin), .vout(ideal_vout), .smp(ideal_smp));

  // K = (1 - g*Cd/Cin)*A = Cc*(D1 - N)/(N*Cd + Cc*mu*(D1 - N)), the finite_gain.sv notation
  function automatic real error_factor(input real mu);
    real cc, phase1_denominator, kept;
    cc = CKEEP + CX;
    phase1_denominator = CDUMP + CKEEP + (CIN + CD + CDUMP + CKEEP + CX) * mu;
    kept = CKEEP + cc * mu;
    return cc * (phase1_denominator - kept) / (kept * CD + cc * mu * (phase1_denominator - kept));
  endfunction

  task automatic check_output(input string name, input real input_level, input real gain,
                              input real factor, input real state, input real value);
    real bend, expected;
    bend = factor * (VX_SQUARE * state * state + VX_CUBE * state * state * state);
    expected = state - bend;
    $display("%s, Vin = %5.2f V: V = %.9f, y = %.9f, expected %.9f", name, input_level, state,
             value, expected);
    check(state > gain * (input_level + OFFSET) - 1.0e-6 && state < gain * (input_level + OFFSET) + 1.0e-6,
          $sformatf("%s: state did not settle to g*(Vin + Vos)", name));
    check(value > expected - 1.0e-4 * $abs(bend) - 1.0e-12
          && value < expected + 1.0e-4 * $abs(bend) + 1.0e-12,
          $sformatf("%s: held output off the polynomial", name));
  endtask

  initial begin
    real levels [0:2];
    real low_gain_factor, ideal_factor;

    levels[0] = -0.6;
    levels[1] = 0.3;
    levels[2] = 0.7;
    low_gain_factor = error_factor(1.0 / 1000);
    ideal_factor = error_factor(0.0);

    low_gain.load_parameters("tests/cases/model_nonlinear.params", 1);
    ideal.load_parameters("tests/cases/model_nonlinear_ideal_gain.params", 1);
    $display("K at A = 1000: %.9f, model %.9f", low_gain_factor, low_gain.gain_error_factor);
    $display("K at A = 1e9: %.9f (limit), model %.9f", ideal_factor, ideal.gain_error_factor);
    check(ideal.gain_error_factor > 0.9999 * ideal_factor && ideal.gain_error_factor < 1.0001 * ideal_factor,
          "K at A = 1e9 is not at its limit");

    vin = levels[0];
    #4750 reset = 1'b0;
    for (int level = 0; level < 3; level++) begin
      vin = levels[level];
      for (int n = 0; n < SETTLE_CYCLES; n++) begin
        #1000;
        check(valid(low_gain_smp, low_gain_vout) && valid(ideal_smp, ideal_vout),
              "smp not high or vout not finite");
      end
      check_output("A = 1000", levels[level], low_gain.g, low_gain_factor, low_gain.state, low_gain_vout);
      check_output("A = 1e9", levels[level], ideal.g, ideal_factor, ideal.state, ideal_vout);
    end

    verdict("nonlinearity");
  end

endmodule
