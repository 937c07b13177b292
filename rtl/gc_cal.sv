// gc_cal calibration sequencer
`timescale 1ns / 1ps

module gc_cal (
  input  logic       clk,
  input  logic       en,
  input  logic       ready,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       preset,
  output logic       chop,
  output logic       strobe,
  output logic       swap,
  output logic       cal_on,
  output logic       done
);

  localparam int StartCycles     = 32;
  localparam int PresetCycles    = 12;
  localparam int IntegrateCycles = 16;
  localparam int ChopCycle       = PresetCycles + IntegrateCycles / 2;
  localparam int StrobeCycle     = PresetCycles + IntegrateCycles;
  localparam int BitCycles       = StrobeCycle + 2;
  localparam int SwapCycles      = 24;

  typedef enum logic [2:0] {
    Idle,
    Start,
    Search,
    Swap,
    Finish
  } state_t;

  logic       run;
  logic       en_meta;
  logic       en_sync;
  logic       clk_enable;
  logic       gclk;

  state_t     state, state_next;
  logic [4:0] cycle, cycle_next;
  logic [2:0] bit_index, bit_index_next;
  logic [5:0] code_next;

  // hold the search until the analog side is up
  // A ready flag that drops restarts the calibration, as EN does.
  assign run = en & ready;

  // synchronise enable, asserting reset at once
  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // gate the clock once the search is done
  always_latch begin
    if (!clk) clk_enable = !done;
  end

  assign gclk = clk & clk_enable;

  // next state
  always_comb begin
    state_next     = state;
    cycle_next     = cycle + 5'd1;
    bit_index_next = bit_index;
    code_next      = code;

    case (state)
      Idle: begin
        state_next = Start;
        cycle_next = '0;
      end

      Start: begin
        if (cycle == 5'(StartCycles - 1)) begin
          state_next     = Search;
          cycle_next     = '0;
          bit_index_next = 3'd5;
          code_next      = 6'b100000;
        end
      end

      Search: begin
        if (cycle == 5'(BitCycles - 1)) begin
          cycle_next = '0;

          // clear the trial bit when gm is high enough
          if (cmp) code_next[bit_index] = 1'b0;

          if (bit_index == 3'd0) begin
            state_next = Swap;
          end else begin
            bit_index_next            = bit_index - 3'd1;
            code_next[bit_index - 1]  = 1'b1;
          end
        end
      end

      // let the filter settle on core M before done
      Swap: begin
        if (cycle == 5'(SwapCycles - 1)) begin
          state_next = Finish;
          cycle_next = '0;
        end
      end

      default: begin
        cycle_next = cycle;
      end
    endcase
  end

  // register state and decoded outputs
  always_ff @(posedge gclk or negedge en_sync) begin
    if (!en_sync) begin
      state     <= Idle;
      cycle     <= '0;
      bit_index <= '0;
      code      <= '0;
      preset    <= 1'b0;
      chop      <= 1'b0;
      strobe    <= 1'b0;
      swap      <= 1'b0;
      cal_on    <= 1'b0;
      done      <= 1'b0;
    end else begin
      state     <= state_next;
      cycle     <= cycle_next;
      bit_index <= bit_index_next;
      code      <= code_next;
      cal_on    <= (state_next == Start) || (state_next == Search);
      swap      <= (state_next == Swap) || (state_next == Finish);
      done      <= (state_next == Finish);
      preset    <= (state_next == Start) ||
                   ((state_next == Search) && (cycle_next < 5'(PresetCycles)));
      chop      <= (state_next == Search) && (cycle_next >= 5'(ChopCycle));
      strobe    <= (state_next == Search) && (cycle_next == 5'(StrobeCycle));
    end
  end

endmodule
