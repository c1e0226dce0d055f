`timescale 1ns/1ps

// Command bench for modisc_model: step or sine stimulus from plusargs, vout once a cycle to a file
module modisc_model_bench;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 1000.0;
  localparam int RESET_CYCLES = 4;
  // cycle 0 rises at ORIGIN, after the reset cycles
  localparam real ORIGIN = (RESET_CYCLES + 1) * PERIOD;

  logic clk = 1'b1;
  logic reset = 1'b1;
  real vin = 0.0;
  real vout;
  logic smp;

  string parameter_path, out_path;
  integer seed, cycles, step_cycle;
  real step, sine_amplitude, sine_hz, dc;
  bit use_step, use_sine;
  integer out_file;
  integer sine_cycle = 0;

  modisc_model model (.clk(clk), .reset(reset), .vin(vin), .vout(vout), .smp(smp));

  // CLK rises on whole microseconds
  always #(PERIOD / 2) clk = ~clk;

  function automatic bit is_integer(input string text);
    if (text.len() == 0 || text.len() > 9) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  task automatic plusarg_string(input string name, output string text, output bit present);
    present = $value$plusargs({name, "=%s"}, text);
  endtask

  task automatic required_integer(input string name, output integer value);
    string text;
    bit present;
    plusarg_string(name, text, present);
    if (!present) $fatal(1, "modisc_model_bench: +%s=N is missing", name);
    if (!is_integer(text)) $fatal(1, "modisc_model_bench: +%s=%s is not a whole number", name, text);
    void'($sscanf(text, "%d", value));
  endtask

  task automatic optional_real(input string name, output real value, output bit present);
    string text;
    plusarg_string(name, text, present);
    value = 0.0;
    if (present) begin
      if (!model.is_number(text)) $fatal(1, "modisc_model_bench: +%s=%s is not a number", name, text);
      void'($sscanf(text, "%f", value));
    end
  endtask

  task automatic read_plusargs();
    bit present, step_present, step_cycle_present, amplitude_present, hz_present;
    string text;

    plusarg_string("params", parameter_path, present);
    if (!present || parameter_path == "") $fatal(1, "modisc_model_bench: +params=FILE is missing");
    plusarg_string("out", out_path, present);
    if (!present || out_path == "") $fatal(1, "modisc_model_bench: +out=FILE is missing");
    required_integer("seed", seed);
    required_integer("cycles", cycles);
    if (cycles < 1) $fatal(1, "modisc_model_bench: +cycles must be at least 1");

    // stimulus
    optional_real("step", step, step_present);
    plusarg_string("step_cycle", text, step_cycle_present);
    optional_real("sine_amplitude", sine_amplitude, amplitude_present);
    optional_real("sine_hz", sine_hz, hz_present);
    optional_real("dc", dc, present);

    use_step = step_present || step_cycle_present;
    use_sine = amplitude_present || hz_present;
    if (use_step == use_sine)
      $fatal(1, "modisc_model_bench: give either +step and +step_cycle or +sine_amplitude and +sine_hz");
    if (use_step) begin
      if (!step_present) $fatal(1, "modisc_model_bench: +step=V is missing");
      required_integer("step_cycle", step_cycle);
    end else begin
      if (!amplitude_present) $fatal(1, "modisc_model_bench: +sine_amplitude=V is missing");
      if (!hz_present) $fatal(1, "modisc_model_bench: +sine_hz=F is missing");
      if (!(sine_hz > 0.0 && sine_hz < 1.0e9))
        $fatal(1, "modisc_model_bench: +sine_hz must be above 0 and below 1e9");
    end
  endtask

  // stimulus, the sine set 0.4 us ahead of each sampling edge
  initial begin : stimulus
    wait (model.loaded);
    vin = dc;
    if (use_step) begin
      #(ORIGIN + step_cycle * PERIOD + 200.0);
      vin = dc + step;
    end else begin
      #(ORIGIN - 400.0);
      forever begin
        vin = dc + sine_amplitude * $sin(2.0 * PI * sine_hz * sine_cycle * 1.0e-6);
        sine_cycle++;
        #(PERIOD);
      end
    end
  end

  // reset, then vout in the middle of each cycle's phase 2
  initial begin
    read_plusargs();
    model.load_parameters(parameter_path, seed);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "modisc_model_bench: cannot write %s", out_path);
    $fdisplay(out_file, "cycle vout");

    #(ORIGIN - 250.0);
    reset = 1'b0;
    #(PERIOD);
    for (int n = 0; n < cycles; n++) begin
      if (smp !== 1'b1 || vout != vout || vout > 1.0e30 || vout < -1.0e30)
        $fatal(1, "modisc_model_bench: cycle %0d smp = %b vout = %g", n, smp, vout);
      $fdisplay(out_file, "%0d %.12e", n, vout);
      #(PERIOD);
    end
    $fclose(out_file);
    $finish;
  end

endmodule
