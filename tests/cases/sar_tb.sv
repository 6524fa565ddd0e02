`timescale 1ns / 1ps

module sar_tb;

  localparam int  WAIT_CYCLES = 24;
  localparam int  DONE_EDGE   = WAIT_CYCLES + 22;
  localparam int  HOLD_CYCLES = 8;
  localparam int  HOLD_EDGE   = HOLD_CYCLES + 2;
  localparam real PERIOD      = 50.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic [4:0] trim;
  logic       cal_done;
  logic       strobe;
  logic       dfb_hold;

  int passed = 0;
  int failed = 0;

  int  target;
  bit  latch_model;
  logic cmp_lag;
  logic cmp_latch;

  sar_search #(.WAIT_CYCLES(WAIT_CYCLES), .HOLD_CYCLES(HOLD_CYCLES)) dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .cal_done(cal_done), .strobe(strobe), .dfb_hold(dfb_hold)
  );

  always #(PERIOD / 2) clk = ~clk;

  // balance models
  always @(posedge clk) cmp_lag <= trim <= target;
  always @(posedge (clk & strobe)) cmp_latch <= trim <= target;
  assign cmp = latch_model ? cmp_latch : cmp_lag;

  // edges since release, strobe pulses
  int   edges;
  int   pulses;
  int   done_edge;
  int   hold_edge;
  int   strobe_errors;
  int   trial_errors;
  logic [4:0] decided;
  logic [4:0] expected;

  always @(posedge clk) begin
    edges <= edges + 1;
    if (rst_n && cal_done && done_edge < 0) done_edge <= edges;
    if (rst_n && !dfb_hold && hold_edge < 0) hold_edge <= edges;
  end

  always @(strobe) if (clk !== 1'b0 && rst_n) strobe_errors++;

  always @(posedge (clk & strobe)) begin
    expected = decided | (5'b1 << (4 - pulses));
    if (pulses > 4 || trim !== expected || edges != WAIT_CYCLES + 4 + 4 * pulses) trial_errors++;
    else if (trim <= target) decided = expected;
    pulses++;
  end

  always @(posedge clk) begin
    if (!known({trim, cal_done, strobe, dfb_hold}) && rst_n === 1'b1 && edges > 0) begin
      $display("error: output unknown at %0t", $time);
      failed++;
    end
  end

  // $isunknown of a concatenation reads 1 in Icarus 13, so reduce with xor
  function automatic bit known(input logic [7:0] value);
    return (^value) !== 1'bx;
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("error: target %0d, %s model: %s", target, latch_model ? "latch" : "lag", what);
    end
  endtask

  task automatic search(input int code, input bit latched, input real offset);
    target      = code;
    latch_model = latched;
    #(offset);
    rst_n = 1'b0;
    #1;
    check(trim === 5'b10000 && cal_done === 1'b0 && strobe === 1'b0 && dfb_hold === 1'b1, "outputs in reset");
    @(negedge clk);
    #(offset);
    edges = 0;
    pulses = 0;
    done_edge = -1;
    hold_edge = -1;
    strobe_errors = 0;
    trial_errors = 0;
    decided = 5'b0;
    rst_n = 1'b1;
    repeat (DONE_EDGE + 20) @(posedge clk);
    #1;
    check(known({trim, cal_done, strobe, dfb_hold}), "no x or z after reset");
    check(cal_done === 1'b1, "cal_done set");
    check(done_edge == DONE_EDGE, $sformatf("cal_done at edge %0d", done_edge));
    check(hold_edge == HOLD_EDGE, $sformatf("dfb_hold released at edge %0d", hold_edge));
    check(dfb_hold === 1'b0, "dfb_hold stays released");
    check(trim === 5'(code), $sformatf("final code %0d", trim));
    check(pulses == 5, $sformatf("%0d strobe pulses", pulses));
    check(trial_errors == 0, "trial codes and strobe cycles");
    check(strobe_errors == 0, "strobe moves only while clk is low");
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(known({trim, cal_done, strobe, dfb_hold}), "no x or z in reset");
    // every target, released at a different clock phase
    for (int code = 0; code < 32; code++) search(code, 1'b0, 3.5 + code);
    for (int code = 0; code < 32; code++) search(code, 1'b1, 7.0);

    // reset in the middle of a search
    target = 9;
    latch_model = 1'b0;
    rst_n = 1'b1;
    repeat (WAIT_CYCLES + 10) @(posedge clk);
    #12 rst_n = 1'b0;
    #0.5;
    check(trim === 5'b10000 && cal_done === 1'b0 && strobe === 1'b0 && dfb_hold === 1'b1, "asynchronous reset mid-search");
    search(9, 1'b0, 5.0);

    $display("logic: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic test failed");
    $finish;
  end

endmodule
