`timescale 1ps / 1ps

// reference for the divider, counting rising clk edges since en rose
module divider_model (
    input  logic clk,
    input  logic en,
    output logic clk_div2,
    output logic either
);

  int unsigned edges = 0;
  time released = 0;
  bit ever_released = 0;

  initial either = 0;

  always @(en) begin
    either = 0;
    if (en === 1'b1) begin
      released = $time;
      ever_released = 1;
    end else begin
      edges = 0;
    end
  end

  // #0 lets a release in the same time step be seen first
  always @(posedge clk) begin
    #0;
    if (en === 1'b1) begin
      edges = edges + 1;
      // an edge on the release itself breaks the recovery time, so both outputs are right
      either = ever_released && released == $time;
    end
  end

  assign clk_div2 = en === 1'b0 ? 1'b0 : en === 1'b1 ? edges[0] : 1'bx;

  // after an edge that met the release, the count goes on from what the divider chose
  function automatic void follow(logic value);
    edges = value ? 1 : 0;
    either = 0;
  endfunction

endmodule
