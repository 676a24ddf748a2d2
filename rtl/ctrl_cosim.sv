`timescale 1ns / 1ps

// Controller with packed ports for the ngspice d_cosim model
module ctrl_cosim (
    input  logic [5:0] din,
    output logic [4:0] dout
);

  ctrl controller (
      .clk      (din[0]),
      .rst_n    (din[1]),
      .sdi      (din[2]),
      .hyst_in  (din[4:3]),
      .en_in    (din[5]),
      .hyst     (dout[1:0]),
      .swap     (dout[2]),
      .test_mode(dout[3]),
      .en       (dout[4])
  );

endmodule
