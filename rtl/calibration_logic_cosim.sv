// Calibration logic for d_cosim

`timescale 1ns / 1ps

// Use one vector each way because the port order of a d_cosim instance
// follows the declaration, and the first listed node is the vector's MSB.
module calibration_logic_cosim (
    input  logic [2:0]  din,   // {comp, rst_n, clk}
    output logic [17:0] dout   // {done, strobe, xcal, cal, code_d[6:0], code_c[6:0]}
);

  calibration_logic controller (
      .clk   (din[0]),
      .rst_n (din[1]),
      .comp  (din[2]),
      .code_c(dout[6:0]),
      .code_d(dout[13:7]),
      .cal   (dout[14]),
      .xcal  (dout[15]),
      .strobe(dout[16]),
      .done  (dout[17])
  );

endmodule
