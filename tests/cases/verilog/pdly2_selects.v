// Delay of ratrim_pdly2_1 from A to X for every select state, known and unknown.
`timescale 1ns/1ps
module pdly2_selects;
  reg a, s1, s0;
  wire x;
  real start;

  ratrim_pdly2_1 dut (.X(x), .A(a), .S1(s1), .S0(s0));

  task measure(input s1_value, input s0_value);
    real rise;
    begin
      s1 = s1_value;
      s0 = s0_value;
      #5 a = 1;
      start = $realtime;
      @(x) rise = $realtime - start;
      #5 a = 0;
      start = $realtime;
      @(x) $display("select %b%b rise %.4f fall %.4f x %b", s1, s0, rise, $realtime - start, x);
      #5;
    end
  endtask

  initial begin
    a = 0;
    s1 = 0;
    s0 = 0;
    #5;
    measure(1'b0, 1'b0);
    measure(1'b0, 1'b1);
    measure(1'b1, 1'b0);
    measure(1'b1, 1'b1);
    measure(1'b0, 1'bx);
    measure(1'b1, 1'bx);
    measure(1'bx, 1'b0);
    measure(1'bx, 1'b1);
    measure(1'bx, 1'bx);
    $display("done");
    $finish;
  end
endmodule
