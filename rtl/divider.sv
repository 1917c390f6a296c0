module divider (
    input  logic clk,
    input  logic en,
    output logic clk_div2
);

  // en low clears at once, as RESET_B of sg13g2_dfrbp_1
  always_ff @(posedge clk or negedge en) begin
    if (!en) clk_div2 <= 1'b0;
    else clk_div2 <= ~clk_div2;
  end

endmodule
