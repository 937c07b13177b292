// gc_cal ngspice cosimulation wrapper
`timescale 1ns / 1ps

// Keep one input and one output vector because vlnggen reorders ports.
// din  = {ready, en, cmp, clk}
// dout = {code[5:0], preset, chop, strobe, swap, cal_on, done}
module gc_cal_cosim (
  input  logic [3:0]  din,
  output logic [11:0] dout
);

  gc_cal calibration (
    .clk    (din[0]),
    .en     (din[2]),
    .ready  (din[3]),
    .cmp    (din[1]),
    .code   (dout[11:6]),
    .preset (dout[5]),
    .chop   (dout[4]),
    .strobe (dout[3]),
    .swap   (dout[2]),
    .cal_on (dout[1]),
    .done   (dout[0])
  );

endmodule
