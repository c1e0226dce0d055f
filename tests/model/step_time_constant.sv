`timescale 1ns/1ps

// Step response time constants against the exact discrete values
module step_time_constant_test;

  `include "harness.svh"

  localparam int STEP_CYCLE = 10;
  localparam int CYCLES = 800;

  real vin = 0.0;
  real fast_vout, slow_vout, settling_vout;
  logic fast_smp, slow_smp, settling_smp;

  // fit sums of ln(1 - vout) against the cycle, one row per model
  real count [0:2], sum_x [0:2], sum_y [0:2], sum_xx [0:2], sum_xy [0:2];

  modisc_model fast (.clk(clk), .reset(reset), .vin(vin), .vout(fast_vout), .smp(fast_smp));
  modisc_model slow (.clk(clk), .reset(reset), .vin(vin), .vout(slow_vout), .smp(slow_smp));
  modisc_model settling (.clk(clk), .reset(reset), .vin(vin), .vout(settling_vout),
                         .smp(settling_smp));

  // 1 V step 0.2 us after the rising edge of STEP_CYCLE
  initial #((5 + STEP_CYCLE) * 1000 + 200) vin = 1.0;

  task automatic record(input int row, input int n, input real value);
    real remaining;
    remaining = 1.0 - value;
    if (n > STEP_CYCLE && remaining > $exp(-3.0)) begin
      count[row] += 1.0;
      sum_x[row] += n;
      sum_y[row] += $ln(remaining);
      sum_xx[row] += 1.0 * n * n;
      sum_xy[row] += n * $ln(remaining);
    end
  endtask

  task automatic check_time_constant(input int row, input string name, input real rate,
                                     input real first_step);
    real slope, fitted, exact;
    slope = (count[row] * sum_xy[row] - sum_x[row] * sum_y[row])
            / (count[row] * sum_xx[row] - sum_x[row] * sum_x[row]);
    fitted = -1.0 / slope;
    exact = -1.0 / $ln(1.0 - rate);
    $display("%s: time constant %.6f cycles, exact %.6f, 1/a %.6f", name, fitted, exact, 1.0 / rate);
    check(fitted > 0.995 * exact && fitted < 1.005 * exact,
           $sformatf("%s: fitted time constant off by more than 0.5%%", name));
    check(first_step > 0.999 * rate && first_step < 1.001 * rate,
           $sformatf("%s: first step %g, expected a = %g", name, first_step, rate));
  endtask

  initial begin
    real fast_first, slow_first, settling_first;

    for (int row = 0; row < 3; row++) begin
      count[row] = 0.0;
      sum_x[row] = 0.0;
      sum_y[row] = 0.0;
      sum_xx[row] = 0.0;
      sum_xy[row] = 0.0;
    end

    fast.load_parameters("tests/cases/model_ideal.params", 1);
    slow.load_parameters("tests/cases/model_ideal_slow.params", 1);
    settling.load_parameters("tests/cases/model_settling.params", 1);
    #4750 reset = 1'b0;

    // middle of phase 2 of each cycle
    for (int n = 0; n < CYCLES; n++) begin
      #1000;
      check(valid(fast_smp, fast_vout) && valid(slow_smp, slow_vout)
             && valid(settling_smp, settling_vout),
             $sformatf("cycle %0d: smp not high or vout not finite", n));

      // the step first shows one and a half cycles after it is applied
      if (n == STEP_CYCLE)
        check(fast_vout == 0.0 && slow_vout == 0.0 && settling_vout == 0.0,
               "step showed in its own cycle");
      if (n == STEP_CYCLE + 1) begin
        fast_first = fast_vout;
        slow_first = slow_vout;
        settling_first = settling_vout;
      end

      record(0, n, fast_vout);
      record(1, n, slow_vout);
      record(2, n, settling_vout);
    end

    check_time_constant(0, "a = 1/80", 1.0 / 80, fast_first);
    check_time_constant(1, "a = 1/160", 1.0 / 160, slow_first);
    check_time_constant(2, "a = 1/80, settling error 0.1", 0.9 / 80, settling_first);

    verdict("step time constant");
  end

endmodule
