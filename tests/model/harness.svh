// Clock, checks and verdict shared by the model's tests

logic clk = 1'b1;
logic reset = 1'b1;
int failures = 0;

always #500 clk = ~clk;

task automatic check(input bit condition, input string message);
  if (!condition) begin
    if (failures < 10) $display("%s", message);
    failures++;
  end
endtask

function automatic bit finite(input real value);
  return value == value && value < 1.0e30 && value > -1.0e30;
endfunction

// value within a relative tolerance of expected
function automatic bit close(input real value, input real expected, input real tolerance);
  return value >= expected - tolerance * $abs(expected) && value <= expected + tolerance * $abs(expected);
endfunction

function automatic bit valid(input logic strobe, input real value);
  return strobe === 1'b1 && finite(value);
endfunction

task automatic verdict(input string name);
  if (failures == 0) begin
    $display("PASS %s", name);
    $finish;
  end
  $display("FAIL %s, %0d checks failed", name, failures);
  $fatal(1);
endtask
