// gc_cal reset test
`timescale 1ns / 1ps

module gc_cal_reset;

  localparam real HalfPeriod = 31.25;
  localparam real StepTime   = 1.0;

  // EN and ready start unknown and step low before the first clock edge.
  // Icarus sees no falling edge on a signal that is 0 from time 0, so inputs
  // held low from the start would never fire the asynchronous clear.
  logic        clk   = 1'b0;
  logic        en    = 1'bx;
  logic        ready = 1'bx;
  logic        cmp   = 1'bx;
  logic [5:0]  code;
  logic        preset;
  logic        chop;
  logic        strobe;
  logic        swap;
  logic        cal_on;
  logic        done;

  logic [11:0] outputs;
  logic [11:0] unknown = '0;
  int          samples = 0;

  always #HalfPeriod clk = ~clk;

  gc_cal dut (
    .clk    (clk),
    .en     (en),
    .ready  (ready),
    .cmp    (cmp),
    .code   (code),
    .preset (preset),
    .chop   (chop),
    .strobe (strobe),
    .swap   (swap),
    .cal_on (cal_on),
    .done   (done)
  );

  assign outputs = {code, preset, chop, strobe, swap, cal_on, done};

  // record which outputs are unknown now
  task automatic sample(inout logic [11:0] seen);
    for (int index = 0; index < 12; index++) seen[index] |= $isunknown(outputs[index]);
    samples++;
  endtask

  // sample every nanosecond until the first clock edge
  task automatic watch_start();
    logic [11:0] seen = '0;
    int          count = 0;

    while (!clk) begin
      sample(seen);
      count++;
      #1;
    end

    unknown |= seen;
    $display("logic reset: before the first clock edge, %0d samples, %0d unknown output bits",
             count, $countones(seen));
  endtask

  // sample the outputs after both clock edges
  task automatic watch(input string phase, input int count);
    logic [11:0] seen = '0;

    repeat (count) begin
      @(posedge clk);
      #1;
      sample(seen);
      @(negedge clk);
      #1;
      sample(seen);
    end

    unknown |= seen;
    $display("logic reset: %s, %0d cycles, %0d unknown output bits", phase, count, $countones(seen));
  endtask

  // name the unknown bits
  function automatic string names(input logic [11:0] bits);
    string labels[12] = '{"done", "cal_on", "swap", "strobe", "chop", "preset",
                          "code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]"};
    string text = "";

    for (int index = 11; index >= 0; index--)
      if (bits[index]) text = {text, " ", labels[index]};
    return text;
  endfunction

  initial begin
    // step EN and ready low, then let the clear settle
    #StepTime;
    en    = 1'b0;
    ready = 1'b0;
    #StepTime;
    watch_start();

    // hold reset and vary the inputs around it
    watch("EN and ready low", 16);
    ready = 1'b1;
    watch("EN low, ready high", 8);
    en = 1'b1;
    ready = 1'b0;
    watch("EN high, ready low", 8);

    // run one calibration with a known comparator
    cmp = 1'b0;
    ready = 1'b1;
    watch("calibration to done", 260);

    // reset again after done
    en = 1'b0;
    cmp = 1'bx;
    watch("EN low after done", 8);

    if (|unknown)
      $display("logic reset: unknown outputs:%s", names(unknown));
    $display("logic reset: %0d samples", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
