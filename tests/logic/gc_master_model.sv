// gc_cal master and comparator model
`timescale 1ns / 1ps

module gc_master_model (
  input  logic       clk,
  input  logic [5:0] code,
  input  logic       preset,
  input  logic       chop,
  input  logic       strobe,
  input  logic       cal_on,
  output logic       cmp
);

  import gc_cal_bench_pkg::*;

  // The integrator carries an offset of 2.5 uS that only an 8 and 8 cycle
  // chop cancels, so a misplaced chop moves the found code.
  localparam real OffsetGm = 2.5;

  real  target = 0.0;
  real  charge = 0.0;
  logic armed  = 1'b0;

  initial cmp = 1'b0;

  // integrate gm of the code held while integrating
  always @(posedge clk) begin
    if (!cal_on || preset) begin
      charge <= 0.0;
      armed  <= cal_on;
    end else if (strobe) begin
      cmp   <= charge > 0.0;
      armed <= 1'b0;
    end else if (armed) begin
      charge <= charge + master_gm(code) - target + (chop ? -OffsetGm : OffsetGm);
    end
  end

endmodule
