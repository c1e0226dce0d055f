`timescale 1ns/1ps

// Settled DC output against (Cin/Cd)*(Vin + Vos)
module dc_gain_test;

  `include "harness.svh"

  localparam int CYCLES = 2500;
  localparam real INPUT = 0.25;

  // Cin/Cd and offset of model_gain_unity.params and model_gain_ratio.params
  localparam real UNITY_RATIO = 1.0;
  localparam real UNITY_OFFSET = 0.01;
  localparam real RATIO = 1.5;
  localparam real RATIO_OFFSET = -0.02;

  real vin = INPUT;
  real unity_vout, ratio_vout;
  logic unity_smp, ratio_smp;

  modisc_model unity (.clk(clk), .reset(reset), .vin(vin), .vout(unity_vout), .smp(unity_smp));
  modisc_model ratio (.clk(clk), .reset(reset), .vin(vin), .vout(ratio_vout), .smp(ratio_smp));

  task automatic check_settled(input string name, input real value, input real expected);
    $display("%s: settled at %.9f V, expected %.9f V", name, value, expected);
    check(value > expected - 1.0e-3 * expected && value < expected + 1.0e-3 * expected,
          $sformatf("%s: settled output off by more than 0.1%%", name));
  endtask

  initial begin
    unity.load_parameters("tests/cases/model_gain_unity.params", 1);
    ratio.load_parameters("tests/cases/model_gain_ratio.params", 1);
    #4750 reset = 1'b0;

    for (int n = 0; n < CYCLES; n++) begin
      #1000;
      check(valid(unity_smp, unity_vout) && valid(ratio_smp, ratio_vout),
            $sformatf("cycle %0d: smp not high or vout not finite", n));
    end

    check_settled("Cin/Cd = 1, Vos = +10 mV", unity_vout, UNITY_RATIO * (INPUT + UNITY_OFFSET));
    check_settled("Cin/Cd = 1.5, Vos = -20 mV", ratio_vout, RATIO * (INPUT + RATIO_OFFSET));

    verdict("DC gain");
  end

endmodule
