`timescale 1ns / 1ps

module sar_reset_tb;

  localparam int  WAIT_CYCLES  = 24;
  localparam int  SEARCH_EDGES = WAIT_CYCLES + 22 + 4;
  localparam int  RESET_EDGES  = 3;
  localparam real PERIOD       = 50.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic [4:0] trim;
  logic       cal_done;
  logic       strobe;
  logic       dfb_hold;

  int unknown_outputs = 0;
  int samples = 0;

  // points of the sequence, in rising edges after release, and clock phases in ns after a rising edge
  int  points[8] = '{1, 2, 5, 12, 27, 29, 46, 60};
  real phases[6] = '{0.0, 0.5, 12.5, 25.0, 26.0, 49.5};

  sar_search #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
    .clk(clk), .rst_n(rst_n), .cmp(cmp), .trim(trim), .cal_done(cal_done), .strobe(strobe), .dfb_hold(dfb_hold)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator unknown in reset and until the first strobe after release
  logic [4:0] target;
  logic       decision;
  bit         strobed;

  always @(posedge (clk & strobe)) begin
    decision <= trim <= target;
    strobed  <= rst_n === 1'b1;
  end

  always @(negedge rst_n) strobed <= 1'b0;

  assign cmp = rst_n === 1'b1 && strobed ? decision : 1'bx;

  // $isunknown of a concatenation reads 1 in Icarus 13, so reduce with xor
  function automatic bit known(input logic [7:0] value);
    return (^value) !== 1'bx;
  endfunction

  string stage = "power-up reset";

  task automatic sample(input string where);
    samples++;
    if (!known({trim, cal_done, strobe, dfb_hold})) begin
      unknown_outputs++;
      $display("error: unknown output %b %b %b %b at %0t, %s", trim, cal_done, strobe, dfb_hold, $time, where);
    end
  endtask

  // one sample after every clock edge, once the edge has settled
  always @(clk) #1 sample(stage);

  task automatic drive_reset(input logic level, input real phase, input string where);
    @(posedge clk);
    #(phase);
    rst_n = level;
    #0.1 sample(where);
  endtask

  initial begin
    target = 5'd21;

    // power-up, rst_n low from time 0 with the clock running
    rst_n = 1'b0;
    repeat (8) @(posedge clk);
    drive_reset(1'b1, 10.0, "release");
    stage = "search after power-up";
    repeat (SEARCH_EDGES) @(posedge clk);

    // asynchronous assertion at every point and phase, release at another phase
    foreach (points[point])
      foreach (phases[phase]) begin
        target = 5'(7 * point + phase);
        stage = $sformatf("reset before point %0d, phase %0.1f ns", points[point], phases[phase]);
        rst_n = 1'b0;
        repeat (RESET_EDGES) @(posedge clk);
        drive_reset(1'b1, phases[(phase + point + 1) % 6], "release");
        stage = $sformatf("search up to point %0d, phase %0.1f ns", points[point], phases[phase]);
        repeat (points[point] - 1) @(posedge clk);
        drive_reset(1'b0, phases[phase], "assertion");
        stage = $sformatf("reset at point %0d, phase %0.1f ns", points[point], phases[phase]);
        repeat (RESET_EDGES) @(posedge clk);
        drive_reset(1'b1, phases[(phase + 3) % 6], "release");
        stage = $sformatf("search after reset at point %0d, phase %0.1f ns", points[point], phases[phase]);
        repeat (SEARCH_EDGES) @(posedge clk);
      end

    $display("reset: %0d samples, %0d unknown", samples, unknown_outputs);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
