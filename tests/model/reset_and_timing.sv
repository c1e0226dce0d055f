`timescale 1ns/1ps

// Asynchronous reset, smp by phase and vout held through phase 1
module reset_and_timing_test;

  `include "harness.svh"

  localparam real INPUT = 0.5;

  real vin = INPUT;
  real vout;
  logic smp;

  modisc_model model (.clk(clk), .reset(reset), .vin(vin), .vout(vout), .smp(smp));

  // one cycle from the middle of phase 2: phase 2, then phase 1 holding the same vout
  task automatic check_cycle(input int n);
    real held;
    check(smp === 1'b1 && finite(vout), $sformatf("cycle %0d: phase 2 smp = %b, vout = %g", n, smp, vout));
    held = vout;
    #500;
    check(smp === 1'b0 && vout == held, $sformatf("cycle %0d: phase 1 smp = %b, vout not held", n, smp));
    #500;
  endtask

  initial begin
    real first;

    model.load_parameters("tests/cases/model_gain_unity.params", 1);

    // outputs defined while reset is held from the start
    #1250;
    check(smp === 1'b0 && vout == 0.0, "smp or vout not cleared in the first reset");
    #3500 reset = 1'b0;
    #1000;
    first = vout;
    check(first == model.a * model.g * (INPUT + model.offset), "first cycle is not a*g*(Vin + Vos) from zero");
    for (int n = 0; n < 200; n++) check_cycle(n);

    // reset in the middle of phase 1 acts at once
    #500;
    #50 reset = 1'b1;
    #1;
    check(smp === 1'b0 && vout == 0.0 && model.state == 0.0, "reset did not clear at once");
    for (int n = 0; n < 4; n++) begin
      #250;
      check(smp === 1'b0 && vout == 0.0, "smp or vout changed during reset");
    end

    // release in phase 2, first update at the next falling edge
    #449 reset = 1'b0;
    #1000;
    check(vout == first, "restart after reset differs from the first start");
    for (int n = 0; n < 10; n++) check_cycle(n);

    verdict("reset and timing");
  end

endmodule
