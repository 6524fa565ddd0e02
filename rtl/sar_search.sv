module sar_search #(parameter int WAIT_CYCLES = 24, parameter int HOLD_CYCLES = 8) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] trim,
  output logic       cal_done,
  output logic       strobe,
  output logic       dfb_hold
);

  localparam int WAIT_WIDTH = WAIT_CYCLES > 1 ? $clog2(WAIT_CYCLES) : 1;

  if (WAIT_CYCLES < 1) begin : check_wait
    $error("sar_search needs WAIT_CYCLES of at least 1");
  end

  if (HOLD_CYCLES < 1 || HOLD_CYCLES >= WAIT_CYCLES) begin : check_hold
    $error("sar_search needs HOLD_CYCLES from 1 to WAIT_CYCLES - 1");
  end

  logic                  reset_meta;
  logic                  reset_sync_n;
  logic [WAIT_WIDTH-1:0] wait_count;
  logic                  searching;
  logic [1:0]            phase;
  logic [4:0]            pointer;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // wait, then four cycles per bit: set, settle, settle, strobe
  // dfb_hold stays up for the first HOLD_CYCLES of the wait, so the bias settles before the loads are cross-coupled
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      wait_count <= '0;
      searching  <= 1'b0;
      phase      <= 2'd0;
      pointer    <= 5'b10000;
      trim       <= 5'b10000;
      cal_done   <= 1'b0;
      dfb_hold   <= 1'b1;
    end else if (searching) begin
      phase <= phase + 2'd1;
      if (phase == 2'd3) begin
        trim    <= (cmp ? trim : trim & ~pointer) | (pointer >> 1);
        pointer <= pointer >> 1;
        if (pointer[0]) begin
          searching <= 1'b0;
          cal_done  <= 1'b1;
        end
      end
    end else if (!cal_done) begin
      if (wait_count == WAIT_WIDTH'(HOLD_CYCLES - 1))
        dfb_hold <= 1'b0;
      if (wait_count == WAIT_WIDTH'(WAIT_CYCLES - 1))
        searching <= 1'b1;
      else
        wait_count <= wait_count + 1'b1;
    end
  end

  // the comparator clock is clk AND strobe, so strobe moves on falling edges only,
  // high from the middle of the second settle cycle to the middle of the strobe cycle
  always_ff @(negedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n)
      strobe <= 1'b0;
    else
      strobe <= searching && phase == 2'd2;
  end

endmodule
