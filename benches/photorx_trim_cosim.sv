// Trim logic for d_cosim

`timescale 1ns / 1ps

module photorx_trim_cosim (
    input  logic [4:0]  pins_in,
    output logic [11:0] pins_out
);

  // Mission-mode fuses are not exercised here, so they are tied to zero.
  photorx_trim trim (
      .clk      (pins_in[4]),
      .rst_n    (pins_in[3]),
      .start    (pins_in[2]),
      .ten      (pins_in[1]),
      .cmp      (pins_in[0]),
      .fuse     (5'd0),
      .dac      (pins_out[11:7]),
      .trim_code(pins_out[6:2]),
      .trim_done(pins_out[1]),
      .trim_fail(pins_out[0])
  );

endmodule
