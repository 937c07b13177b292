// gc_cal testbench package
`timescale 1ns / 1ps

package gc_cal_bench_pkg;

  // calibration schedule in clock cycles
  // EN is sampled by two synchroniser stages and the sequencer spends one idle
  // cycle before the start-up count, so the start-up begins on the third edge.
  localparam int EnableLatency   = 3;
  localparam int StartCycles     = 32;
  localparam int PresetCycles    = 12;
  localparam int IntegrateCycles = 16;
  localparam int ChopAfter       = 8;
  localparam int DecideCycles    = 2;
  localparam int BitCycles       = PresetCycles + IntegrateCycles + DecideCycles;
  localparam int CodeBits        = 6;
  localparam int SwapCycles      = 24;
  localparam int DoneEdge        = EnableLatency + StartCycles + CodeBits * BitCycles + SwapCycles;

  // master gm against code, in uS
  function automatic real master_gm(input int code);
    return 40.0 + 0.9 * code + 0.004 * code * code;
  endfunction

  // code the search must find
  // A bit is cleared once gm reaches the target, so the search ends on the
  // largest code whose gm stays below the target, or on code 0.
  function automatic logic [5:0] searched_code(input real target);
    searched_code = '0;
    for (int code = 0; code < 64; code++)
      if (master_gm(code) < target) searched_code = 6'(code);
  endfunction

  // outputs after a given rising edge since EN and ready rose
  // Bit order is {code, preset, chop, strobe, swap, cal_on, done}.
  function automatic logic [11:0] scheduled(input int edges, input logic [5:0] found);
    int         elapsed;
    int         bit_index;
    int         phase;
    logic [5:0] trial;

    if (edges < EnableLatency) return '0;
    elapsed = edges - EnableLatency;

    if (elapsed < StartCycles) return {6'd0, 6'b100010};
    elapsed -= StartCycles;

    if (elapsed < CodeBits * BitCycles) begin
      bit_index = CodeBits - 1 - elapsed / BitCycles;
      phase     = elapsed % BitCycles;
      trial     = (found & (6'h3f << (bit_index + 1))) | (6'd1 << bit_index);
      return {trial,
              1'(phase < PresetCycles),
              1'(phase >= PresetCycles + ChopAfter),
              1'(phase == PresetCycles + IntegrateCycles),
              3'b010};
    end
    elapsed -= CodeBits * BitCycles;

    return {found, 4'b0001, 1'b0, 1'(elapsed >= SwapCycles)};
  endfunction

endpackage
