// Trim logic that does not compile

module photorx_trim (
    input  logic clk
);
  assign missing_net = clk
endmodule
