// Calibration logic for d_cosim

`timescale 1ns / 1ps

// Use one vector each way because the port order of a d_cosim instance
// follows the declaration, and the first listed node is the vector's MSB.
module calibration_logic_cosim (
    input  logic [2:0] din,   // {comp, rst_n, clk}
    output logic [9:0] dout   // {done, strobe, cal, code[6:0]}
);

  calibration_logic controller (
      .clk   (din[0]),
      .rst_n (din[1]),
      .comp  (din[2]),
      .code  (dout[6:0]),
      .cal   (dout[7]),
      .strobe(dout[8]),
      .done  (dout[9])
  );

endmodule
