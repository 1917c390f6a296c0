`timescale 1ps / 1ps

module divider_tb;

  logic clk, en;
  logic clk_div2, expected, either;
  int unsigned failures = 0;
  int unsigned checks = 0;
  bit armed = 0;
  string step = "start";

  divider dut (
      .clk(clk),
      .en(en),
      .clk_div2(clk_div2)
  );

  divider_model model (
      .clk(clk),
      .en(en),
      .clk_div2(expected),
      .either(either)
  );

  task automatic fail(string what);
    failures++;
    $display("fail at %0t ps in %s: %s", $time, step, what);
  endtask

  // each input change is checked 1 ps later, from the reset on
  always @(clk or en) begin
    #1;
    if (armed) begin
      checks++;
      if ($isunknown(clk_div2)) fail($sformatf("clk_div2 is %b", clk_div2));
      else if ($isunknown(expected)) fail("the model's output is unknown");
      else if (either) model.follow(clk_div2);
      else if (clk_div2 !== expected)
        fail($sformatf("clk_div2 is %b, expected %b", clk_div2, expected));
    end
  end

  task automatic cycles(int high, int low, int count);
    repeat (count) begin
      clk = 1;
      #high;
      clk = 0;
      #low;
    end
  endtask

  initial begin
    clk = 0;
    #1000;

    step = "reset with en low from the start";
    en = 0;
    armed = 1;
    #200;
    cycles(500, 500, 8);

    step = "release between edges, 0.57 ns";
    #140;
    en = 1;
    #145;
    cycles(285, 285, 9);

    step = "drop while clk is high, 0.57 ns";
    clk = 1;
    #100;
    en = 0;
    #185;
    clk = 0;
    #285;
    cycles(285, 285, 3);

    step = "release while clk is high, 0.57 ns";
    clk = 1;
    #120;
    en = 1;
    #165;
    clk = 0;
    #285;
    cycles(285, 285, 6);

    step = "0.65 ns";
    cycles(325, 325, 7);

    step = "1.0 ns";
    cycles(500, 500, 5);

    step = "2.5 ns";
    cycles(1250, 1250, 5);

    step = "uneven duty, 0.65 ns";
    cycles(200, 450, 5);

    step = "odd period, 1.111 ns";
    cycles(555, 556, 5);

    step = "drop at a rising edge";
    en = 0;
    clk = 1;
    #325;
    clk = 0;
    #325;
    cycles(325, 325, 2);

    step = "release at a falling edge";
    clk = 1;
    #325;
    en = 1;
    clk = 0;
    #325;
    cycles(325, 325, 5);

    step = "release at a rising edge";
    en = 0;
    #325;
    en = 1;
    clk = 1;
    #325;
    clk = 0;
    #325;
    cycles(325, 325, 5);

    step = "short drop between edges with the output high";
    if (clk_div2 !== 1'b1) cycles(325, 325, 1);
    #100;
    en = 0;
    #50;
    en = 1;
    #175;
    cycles(325, 325, 4);

    step = "drop at a falling edge";
    clk = 1;
    #285;
    en = 0;
    clk = 0;
    #285;
    cycles(285, 285, 2);
    en = 1;
    #100;

    step = "period steps without a reset";
    cycles(1250, 1250, 3);
    cycles(285, 285, 4);
    cycles(500, 500, 3);
    cycles(285, 285, 4);

    #10;
    if (checks == 0) fail("no check ran");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("bench complete");
    $finish;
  end

endmodule
