// d_cosim wrapper: one input and one output vector, in the bit order of analog/ctrl.spice
`timescale 1ps / 1ps

module ctrl_cosim (
    input  wire [6:0]  inputs,
    output wire [13:0] outputs
);

  logic       arm, hold, tmode, valid, busy, ovf, tdo;
  logic [6:0] code;

  ctrl controller (
      .clk   (inputs[0]),
      .rst_n (inputs[1]),
      .start (inputs[2]),
      .stop  (inputs[3]),
      .cmp   (inputs[4]),
      .test  (inputs[5]),
      .tstart(inputs[6]),
      .arm   (arm),
      .hold  (hold),
      .tmode (tmode),
      .code  (code),
      .valid (valid),
      .busy  (busy),
      .ovf   (ovf),
      .tdo   (tdo)
  );

  assign outputs = {tdo, ovf, busy, valid, code, tmode, hold, arm};

endmodule
