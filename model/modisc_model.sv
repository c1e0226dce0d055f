`timescale 1ns/1ps

// Real-number model of the MODISC filter, tracking the differential voltages.
// Each clock the state steps by V[n+1] = (1 - a)*V[n] + a*g*(Vin[n] + Vos) at the start of phase 2,
// with a and g worked out once from the two phases' charge balances at the OTA's finite gain and phase 1's
// settling error.
// The input is sampled on the rising edge of CLK, and vout holds the state less the OTA's
// virtual-ground error referred to the output. Reset is asynchronous and clears the state.
module modisc_model (
  input  logic clk,
  input  logic reset,
  input  real  vin,
  output real  vout,
  output logic smp
);

  localparam int PARAMETER_COUNT = 13;
  localparam real SMALLEST_MU = 1.0e-7;

  // parameters, capacitors in fF
  real cin, cd, ckeep, cdump, cint, x_parasitic;
  real ota_gain, settling_error, offset, state_noise, vx_square, vx_cube, phase1_settling_error;

  // recursion and output coefficients
  real a, g, gain_error_factor;

  real state;
  real sample;
  integer noise_seed;
  bit loaded = 1'b0;

  real parameter_value [0:PARAMETER_COUNT-1];
  integer parameter_line [0:PARAMETER_COUNT-1];

  // parameter file names, units and ranges
  function automatic string parameter_name(input int index);
    case (index)
      0: return "cin";
      1: return "cd";
      2: return "ckeep";
      3: return "cdump";
      4: return "cint";
      5: return "x_parasitic";
      6: return "ota_gain";
      7: return "settling_error";
      8: return "offset";
      9: return "state_noise";
      10: return "vx_square";
      11: return "vx_cube";
      12: return "phase1_settling_error";
      default: return "";
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (parameter_name(i) == name) return i;
    return -1;
  endfunction

  function automatic string parameter_unit(input int index);
    case (index)
      0, 1, 2, 3, 4, 5: return "fF";
      6, 7, 12: return "V/V";
      8, 9: return "V";
      10: return "1/V";
      11: return "1/V^2";
      default: return "";
    endcase
  endfunction

  function automatic bit in_range(input int index, input real value);
    case (index)
      0, 1, 2, 3, 4: return value > 0.0 && value <= 1.0e6;
      5: return value >= 0.0 && value <= 1.0e6;
      6: return value >= 10.0 && value <= 1.0e9;
      7, 12: return value > -0.5 && value < 0.5;
      8: return value >= -0.1 && value <= 0.1;
      9: return value >= 0.0 && value <= 0.01;
      10: return value >= -10.0 && value <= 10.0;
      11: return value >= -100.0 && value <= 100.0;
      default: return 1'b0;
    endcase
  endfunction

  function automatic string range_text(input int index);
    case (index)
      0, 1, 2, 3, 4: return "above 0 and at most 1e6 fF";
      5: return "0 to 1e6 fF";
      6: return "10 to 1e9 V/V";
      7, 12: return "between -0.5 and 0.5 V/V";
      8: return "-0.1 to 0.1 V";
      9: return "0 to 0.01 V";
      10: return "-10 to 10 1/V";
      11: return "-100 to 100 1/V^2";
      default: return "";
    endcase
  endfunction

  // first position at or after start that is not a digit
  function automatic int after_digits(input string text, input int start);
    int position;
    position = start;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") position++;
    return position;
  endfunction

  // plain decimal number: sign, digits with an optional point, optional exponent
  function automatic bit is_number(input string text);
    int i;
    int digits;
    int exponent_start;
    i = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    digits = after_digits(text, i) - i;
    i += digits;
    if (i < text.len() && text[i] == ".") begin
      digits += after_digits(text, i + 1) - (i + 1);
      i = after_digits(text, i + 1);
    end
    if (digits == 0) return 1'b0;

    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      exponent_start = i;
      i = after_digits(text, i);
      if (i == exponent_start) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_space(input byte character);
    // carriage return by its code, because Icarus reads "\r" as r
    return character == " " || character == "\t" || character == "\n" || character == 8'd13;
  endfunction

  // next whitespace-separated word from position on, empty at the end
  task automatic next_word(input string text, inout int position, output string word);
    int first;
    while (position < text.len() && is_space(text[position])) position++;
    first = position;
    while (position < text.len() && !is_space(text[position])) position++;
    word = "";
    if (position > first) word = text.substr(first, position - 1);
  endtask

  // a and g from the phase 1 and phase 2 charge balances at mu = 1/A, with phase 1 left short of its end by the
  // fraction e1 of its step, U + e1*(V - U). X and S share one charge in phase 1, so an output error d there leaves
  // X off by d*Cf1/C1, and X takes (Cc*Cf1/C1 - Ckeep)*d more charge away when S opens, which phase 2 hands to Cint.
  task automatic recursion_coefficients(input real mu, input real e1, output real rate, output real dc_gain);
    real cf1, c1, cc, c2;
    real u_state, u_input, w_state, w_held, w_short;
    real p, q;

    cf1 = cdump + ckeep;
    c1 = cin + cd + cdump + ckeep + x_parasitic;
    cc = ckeep + x_parasitic;
    c2 = ckeep + x_parasitic + cint;

    // phase 1, U = u_state*V + u_input*(Vin + Vos)
    u_state = (cc*mu - cd) / (cf1 + c1*mu);
    u_input = cin / (cf1 + c1*mu);

    // phase 2, W = w_state*V + w_held*U + w_short*e1*(V - U)
    w_state = cint*(1.0 + mu) / (cint + c2*mu);
    w_held = (ckeep + cc*mu) / (cint + c2*mu);
    w_short = (ckeep - cc*cf1/c1) / (cint + c2*mu);

    p = w_state + w_held*u_state + w_short*e1*(1.0 - u_state);
    q = (w_held - w_short*e1)*u_input;
    rate = 1.0 - p;
    dc_gain = q / rate;
  endtask

  task automatic load_parameters(input string path, input integer seed);
    integer file;
    integer line_number;
    int position;
    int equals;
    int comment;
    int index;
    string line, left, name, value_text, unit, extra;
    real value;
    real mu, mu_for_error, rate_for_error, gain_for_error;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the parameter file", path);
    for (int i = 0; i < PARAMETER_COUNT; i++) parameter_line[i] = 0;

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;

      // drop the comment
      comment = -1;
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "#") comment = i;
      if (comment == 0) line = "";
      else if (comment > 0) line = line.substr(0, comment - 1);

      equals = -1;
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "=") equals = i;

      position = 0;
      next_word(line, position, name);
      if (equals < 0 && name != "")
        $fatal(1, "%s:%0d: %s: expected name = value unit", path, line_number, name);
      if (equals >= 0) begin
        // one word left of the equals sign, value and unit right of it
        left = "";
        if (equals > 0) left = line.substr(0, equals - 1);
        position = 0;
        next_word(left, position, name);
        next_word(left, position, extra);
        if (extra != "")
          $fatal(1, "%s:%0d: '%s' is not a parameter name", path, line_number, left);
        position = equals + 1;
        next_word(line, position, value_text);
        next_word(line, position, unit);
        next_word(line, position, extra);

        index = parameter_index(name);
        if (index < 0)
          $fatal(1, "%s:%0d: unknown parameter '%s'", path, line_number, name);
        if (parameter_line[index] != 0)
          $fatal(1, "%s:%0d: %s repeated, first given on line %0d", path, line_number, name,
                 parameter_line[index]);
        if (!is_number(value_text))
          $fatal(1, "%s:%0d: %s: '%s' is not a number", path, line_number, name, value_text);
        if (unit != parameter_unit(index))
          $fatal(1, "%s:%0d: %s: unit '%s', expected '%s'", path, line_number, name, unit,
                 parameter_unit(index));
        if (extra != "")
          $fatal(1, "%s:%0d: %s: unexpected '%s' after the unit", path, line_number, name, extra);
        void'($sscanf(value_text, "%f", value));
        if (!in_range(index, value))
          $fatal(1, "%s:%0d: %s = %s is out of range, %s", path, line_number, name, value_text,
                 range_text(index));

        parameter_value[index] = value;
        parameter_line[index] = line_number;
      end
    end
    $fclose(file);

    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (parameter_line[i] == 0)
        $fatal(1, "%s:%0d: parameter %s is missing", path, line_number, parameter_name(i));

    cin = parameter_value[0];
    cd = parameter_value[1];
    ckeep = parameter_value[2];
    cdump = parameter_value[3];
    cint = parameter_value[4];
    x_parasitic = parameter_value[5];
    ota_gain = parameter_value[6];
    settling_error = parameter_value[7];
    offset = parameter_value[8];
    state_noise = parameter_value[9];
    vx_square = parameter_value[10];
    vx_cube = parameter_value[11];
    phase1_settling_error = parameter_value[12];

    mu = 1.0 / ota_gain;
    recursion_coefficients(mu, phase1_settling_error, a, g);

    // K = (1 - g*Cd/Cin)*A. Near mu = 0 the difference keeps too few digits, so we take it at
    // mu = 1e-7 at least, which moves K by about mu*K from its limit.
    mu_for_error = (mu > SMALLEST_MU) ? mu : SMALLEST_MU;
    recursion_coefficients(mu_for_error, 0.0, rate_for_error, gain_for_error);
    gain_error_factor = (1.0 - gain_for_error * cd / cin) / mu_for_error;

    noise_seed = seed;
    loaded = 1'b1;
    $display("a = %.15g", a);
    $display("gain = %.15g", g);
  endtask

  // held output with the OTA's virtual-ground error
  function automatic real held_output(input real v);
    return v - gain_error_factor * (vx_square * v * v + vx_cube * v * v * v);
  endfunction

  // $dist_normal returns an integer, so we draw at a deviation of 1e6 and scale back
  function automatic real state_noise_sample();
    return state_noise * $dist_normal(noise_seed, 0, 1000000) * 1.0e-6;
  endfunction

  // input sampled at the end of phase 2
  always @(posedge clk) sample = vin;

  // state update at the start of phase 2
  always @(posedge reset or negedge clk) begin
    if (reset) begin
      state = 0.0;
      vout = 0.0;
      smp = 1'b0;
    end else begin
      if (!loaded) $fatal(1, "modisc_model: clocked before load_parameters");
      state = state + (1.0 - settling_error) * ((1.0 - a) * state + a * g * (sample + offset) - state)
              + state_noise_sample();
      vout = held_output(state);
      smp = 1'b1;
    end
  end

  always @(posedge clk) smp = 1'b0;

endmodule
