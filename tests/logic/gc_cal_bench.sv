// gc_cal logic testbench
`timescale 1ns / 1ps

module gc_cal_bench;

  import gc_cal_bench_pkg::*;

  localparam real HalfPeriod  = 31.25;
  localparam int  DoneTimeout = DoneEdge + 100;
  localparam int  QuietCycles = 256;
  localparam int  ErrorLines  = 3;

  typedef enum logic [1:0] {
    Model,
    StuckLow,
    StuckHigh,
    Toggle
  } comparator_t;

  logic        clk   = 1'b0;
  logic        en    = 1'b0;
  logic        ready = 1'b1;
  logic        cmp;
  logic        model_cmp;
  logic        toggle = 1'b0;
  logic [5:0]  code;
  logic        preset;
  logic        chop;
  logic        strobe;
  logic        swap;
  logic        cal_on;
  logic        done;
  comparator_t comparator = Model;

  int          checks   = 0;
  int          failures = 0;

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

  gc_master_model master (
    .clk    (clk),
    .code   (code),
    .preset (preset),
    .chop   (chop),
    .strobe (strobe),
    .cal_on (cal_on),
    .cmp    (model_cmp)
  );

  // select the comparator
  always @(posedge clk) toggle <= ~toggle;

  always_comb begin
    case (comparator)
      StuckLow:  cmp = 1'b0;
      StuckHigh: cmp = 1'b1;
      Toggle:    cmp = toggle;
      default:   cmp = model_cmp;
    endcase
  end

  // count edges since EN and ready rose
  logic run;
  int   edges = 0;

  assign run = en & ready;

  always @(posedge clk or negedge run) begin
    if (!run) edges <= 0;
    else      edges <= edges + 1;
  end

  // compare every output with its schedule
  logic [5:0]  expected_code = '0;
  logic [11:0] observed;
  logic [11:0] expected;
  int          schedule_errors = 0;

  assign observed = {code, preset, chop, strobe, swap, cal_on, done};

  function automatic string describe(input logic [11:0] got, input logic [11:0] want);
    string names[6] = '{"done", "cal_on", "swap", "strobe", "chop", "preset"};
    string text = "";

    if (got[11:6] !== want[11:6])
      text = {text, $sformatf(" code %b (expected %b)", got[11:6], want[11:6])};
    for (int index = 5; index >= 0; index--)
      if (got[index] !== want[index])
        text = {text, $sformatf(" %s %b (expected %b)", names[index], got[index], want[index])};
    return text;
  endfunction

  always @(negedge clk) begin
    expected = scheduled(edges, expected_code);
    if (observed !== expected) begin
      schedule_errors++;
      if (schedule_errors <= ErrorLines)
        $display("    edge %0d:%s", edges, describe(observed, expected));
    end
  end

  // count gated clock edges after done
  int gated_edges = 0;

  always @(posedge dut.gclk) if (done) gated_edges++;

  // count checks and failures
  task automatic check(input string name, input bit passed);
    checks++;
    if (!passed) begin
      failures++;
      $display("  FAIL %s", name);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #10;
  endtask

  // set the target and the code the search must find
  task automatic aim(input real target, input comparator_t mode);
    master.target = target;
    comparator    = mode;
    case (mode)
      StuckLow:  expected_code = 6'd63;
      StuckHigh: expected_code = 6'd0;
      default:   expected_code = searched_code(target);
    endcase
  endtask

  // wait for done and judge the run
  task automatic finish(input string name);
    int waited = 0;

    while (!done && waited < DoneTimeout) begin
      cycles(1);
      waited++;
    end
    cycles(2);

    check({name, ": done rises"}, done === 1'b1);
    check({name, $sformatf(": code %0d, expected %0d", code, expected_code)}, code === expected_code);
    check({name, $sformatf(": schedule, %0d cycles off", schedule_errors)}, schedule_errors == 0);
  endtask

  // start a search from EN low
  task automatic start(input real target, input comparator_t mode);
    en = 1'b0;
    ready = 1'b1;
    cycles(4);
    aim(target, mode);
    schedule_errors = 0;
    en = 1'b1;
  endtask

  // calibrate once from EN low
  task automatic calibrate(input string name, input real target, input comparator_t mode);
    start(target, mode);
    finish(name);
  endtask

  // interrupt a calibration by EN or ready, then finish on a new target
  // A zero low time drops the input for 10 ns between two clock edges.
  task automatic interrupt(input string name, input bit by_ready, input int drop_edge,
                           input int low_cycles, input real first, input real second);
    start(first, Model);
    cycles(drop_edge);

    if (by_ready) ready = 1'b0;
    else          en = 1'b0;
    aim(second, Model);
    if (low_cycles == 0) #10;
    else                 cycles(low_cycles);
    if (by_ready) ready = 1'b1;
    else          en = 1'b1;

    finish(name);
  endtask

  // aim halfway between two codes
  function automatic real between(input int code);
    return 0.5 * (master_gm(code) + master_gm(code + 1));
  endfunction

  // report by group
  int group_checks;
  int group_failures;

  task automatic open_group(input string title);
    $display("logic: %s", title);
    group_checks = checks;
    group_failures = failures;
  endtask

  task automatic close_group();
    $display("  %0d checks, %0d failed", checks - group_checks, failures - group_failures);
  endtask

  initial begin
    real step;

    // sweep the target over every code boundary
    open_group("code sweep, cycle schedule checked on every run");
    calibrate("below code 0", master_gm(0) - 5.0, Model);
    for (int code = 0; code < 64; code++) begin
      if (code > 0) begin
        step = master_gm(code) - master_gm(code - 1);
        calibrate($sformatf("just below code %0d", code), master_gm(code) - 0.02 * step, Model);
      end
      if (code < 63) begin
        step = master_gm(code + 1) - master_gm(code);
        calibrate($sformatf("just above code %0d", code), master_gm(code) + 0.02 * step, Model);
        calibrate($sformatf("between codes %0d and %0d", code, code + 1), between(code), Model);
      end
    end
    calibrate("above code 63", master_gm(63) + 5.0, Model);
    close_group();

    // check the clock gate after done
    open_group("clock gate after done, comparator toggling");
    calibrate("gate", between(37), Model);
    gated_edges = 0;
    schedule_errors = 0;
    comparator = Toggle;
    cycles(QuietCycles);
    check($sformatf("gate: %0d gated clock edges after done", gated_edges), gated_edges == 0);
    check($sformatf("gate: outputs steady, %0d cycles off", schedule_errors), schedule_errors == 0);
    comparator = Model;
    close_group();

    // restart on EN
    open_group("EN dropped and raised again");
    interrupt("EN in synchroniser", 0, 2, 3, between(50), between(9));
    interrupt("EN in start-up", 0, 20, 5, between(3), between(60));
    interrupt("EN in bit 3 integration", 0, EnableLatency + StartCycles + 2 * BitCycles + 16, 5,
              between(44), between(21));
    interrupt("EN glitch in bit 3 integration", 0, EnableLatency + StartCycles + 2 * BitCycles + 16, 0,
              between(12), between(33));
    interrupt("EN at last strobe", 0, EnableLatency + StartCycles + 5 * BitCycles + 28, 2,
              between(62), between(1));
    interrupt("EN in swap", 0, EnableLatency + StartCycles + 6 * BitCycles + 10, 4,
              between(27), between(28));
    interrupt("EN after done", 0, DoneEdge + 40, 4, between(5), between(55));
    close_group();

    // restart on ready
    open_group("ready dropped and raised again");
    interrupt("ready in start-up", 1, 20, 5, between(18), between(47));
    interrupt("ready in bit 1 integration", 1, EnableLatency + StartCycles + 4 * BitCycles + 20, 6,
              between(0), between(62));
    interrupt("ready glitch in bit 5 preset", 1, EnableLatency + StartCycles + 4, 0,
              between(31), between(32));
    interrupt("ready in swap", 1, EnableLatency + StartCycles + 6 * BitCycles + 3, 3,
              between(40), between(16));
    interrupt("ready after done", 1, DoneEdge + 40, 4, between(58), between(7));

    // hold the search while ready is low
    en = 1'b0;
    cycles(4);
    aim(between(25), Model);
    schedule_errors = 0;
    ready = 1'b0;
    en = 1'b1;
    cycles(64);
    check("ready late: search waits for ready", cal_on === 1'b0 && edges == 0);
    ready = 1'b1;
    finish("ready late");
    close_group();

    // stick the comparator at either level
    open_group("comparator stuck");
    calibrate("comparator stuck low", between(20), StuckLow);
    calibrate("comparator stuck high", between(20), StuckHigh);
    close_group();

    $display("logic: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a run that hangs
  initial begin
    #50ms;
    $display("logic: bench timed out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
