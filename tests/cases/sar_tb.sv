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

  real  offset_lsb;
  real  fractions[3] = '{0.1, 0.5, 0.9};
  real  ends[8]      = '{-0.6, -1.0, -3.0, -40.0, 31.6, 32.0, 35.0, 80.0};
  bit   latch_model;
  logic cmp_lag;
  logic cmp_latch;

  sar_search #(.WAIT_CYCLES(WAIT_CYCLES), .HOLD_CYCLES(HOLD_CYCLES)) dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .cal_done(cal_done), .strobe(strobe), .dfb_hold(dfb_hold)
  );

  always #(PERIOD / 2) clk = ~clk;

  // outp - outn in LSB, with offset_lsb its value at code 00000 with the half unit dumped.
  // The units enter the CS replica as the complement of the code, so every step of the code lowers it by one LSB,
  // and the half unit raises it by LSB/2 while it sits in the replica, which is until cal_done.
  function automatic real balance(input logic [4:0] code, input bit half);
    return offset_lsb - real'(code) + (half ? 0.5 : 0.0);
  endfunction

  // balance sign, read one edge late or latched by the comparator clock
  always @(posedge clk) cmp_lag <= balance(trim, !cal_done) > 0.0;
  always @(posedge (clk & strobe)) cmp_latch <= balance(trim, !cal_done) > 0.0;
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
    else if (balance(trim, !cal_done) > 0.0) decided = expected;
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
      $display("error: offset %0.2f LSB, %s model: %s", offset_lsb, latch_model ? "latch" : "lag", what);
    end
  endtask

  // the last code whose trial, half unit in, still reads outp above outn
  function automatic int final_code(input real offset);
    int code;
    code = int'($ceil(offset + 0.5)) - 1;
    return code < 0 ? 0 : code > 31 ? 31 : code;
  endfunction

  task automatic search(input real offset, input bit latched, input real phase);
    real residual;
    offset_lsb  = offset;
    latch_model = latched;
    #(phase);
    rst_n = 1'b0;
    #1;
    check(trim === 5'b10000 && cal_done === 1'b0 && strobe === 1'b0 && dfb_hold === 1'b1, "outputs in reset");
    @(negedge clk);
    #(phase);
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
    residual = balance(trim, !cal_done);
    check(known({trim, cal_done, strobe, dfb_hold}), "no x or z after reset");
    check(cal_done === 1'b1, "cal_done set");
    check(done_edge == DONE_EDGE, $sformatf("cal_done at edge %0d", done_edge));
    check(hold_edge == HOLD_EDGE, $sformatf("dfb_hold released at edge %0d", hold_edge));
    check(dfb_hold === 1'b0, "dfb_hold stays released");
    check(trim === 5'(final_code(offset)), $sformatf("final code %0d, expected %0d", trim, final_code(offset)));
    check(residual >= -0.5 && residual <= 0.5 || trim === 5'd0 && residual < -0.5 || trim === 5'd31 && residual > 0.5,
          $sformatf("residual %0.3f LSB after the half unit left", residual));
    check(pulses == 5, $sformatf("%0d strobe pulses", pulses));
    check(trial_errors == 0, "trial codes and strobe cycles");
    check(strobe_errors == 0, "strobe moves only while clk is low");
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1;
    check(known({trim, cal_done, strobe, dfb_hold}), "no x or z in reset");

    // every code, released at a different clock phase
    for (int code = 0; code < 32; code++) search(code, 1'b0, 3.5 + code);
    for (int code = 0; code < 32; code++) search(code, 1'b1, 7.0);

    // offsets between codes
    for (int code = -1; code < 32; code++)
      foreach (fractions[index]) begin
        search(code + fractions[index], 1'b0, 5.0 + 10.0 * index);
        search(code + fractions[index], 1'b1, 9.0);
      end

    // both ends, outside the reach too
    foreach (ends[index]) begin
      search(ends[index], 1'b0, 2.0);
      search(ends[index], 1'b1, 2.0);
    end

    // reset in the middle of a search
    offset_lsb = 9.0;
    latch_model = 1'b0;
    rst_n = 1'b1;
    repeat (WAIT_CYCLES + 10) @(posedge clk);
    #12 rst_n = 1'b0;
    #0.5;
    check(trim === 5'b10000 && cal_done === 1'b0 && strobe === 1'b0 && dfb_hold === 1'b1, "asynchronous reset mid-search");
    search(9.0, 1'b0, 5.0);

    $display("logic: %0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
