// Trim logic that never finishes a search

module photorx_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       ten,
    input  logic       cmp,
    input  logic [4:0] fuse,
    output logic [4:0] dac,
    output logic [4:0] trim_code,
    output logic       trim_done,
    output logic       trim_fail
);

  assign dac = ten ? 5'd0 : fuse;
  assign trim_code = 5'd0;
  assign trim_done = 1'b0;
  assign trim_fail = 1'b0;

endmodule
