// Frequency counter for fout_core

module vfc_counter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fin,
  input  logic [1:0]  gate_sel,
  output logic [15:0] count,
  output logic        valid
);

  logic        reset_first;
  logic        reset_second;
  logic        sync_first;
  logic        sync_second;
  logic        fin_sync;
  logic        fin_last;
  logic [1:0]  samples;
  logic        armed;
  logic        rise;
  logic [1:0]  gate;
  logic [19:0] timer;
  logic [19:0] timer_last;
  logic        restart;
  logic        window_end;
  logic        first_window;
  logic [15:0] tally;
  logic [15:0] tally_next;

  // Release the reset on a clk edge
  // rst_n comes from the converter's power-up reset, which has no timing relation to clk.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_first  <= 1'b0;
      reset_second <= 1'b0;
    end else begin
      reset_first  <= 1'b1;
      reset_second <= reset_first;
    end
  end

  // Synchronise fin
  always_ff @(posedge clk or negedge reset_second) begin
    if (!reset_second) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
      fin_last    <= 1'b0;
    end else begin
      sync_first  <= fin;
      sync_second <= sync_first;
      fin_last    <= fin_sync;
    end
  end

  assign fin_sync = sync_second;

  // Arm the edge detector
  // fout is high throughout the converter's reset, so a rise is taken only once both
  // detector flops hold samples from after the reset. Otherwise a counter leaving reset
  // with fin high would count an edge that never happened.
  always_ff @(posedge clk or negedge reset_second) begin
    if (!reset_second)
      samples <= 2'd0;
    else if (samples != 2'd3)
      samples <= samples + 2'd1;
  end

  assign armed = samples == 2'd3;
  assign rise  = fin_sync && !fin_last && armed;

  // Gate length of 2^(14 + 2 gate) cycles
  always_comb begin
    case (gate)
      2'd0:    timer_last = 20'h03fff;
      2'd1:    timer_last = 20'h0ffff;
      2'd2:    timer_last = 20'h3ffff;
      default: timer_last = 20'hfffff;
    endcase
  end

  assign window_end = timer == timer_last;

  // A change of gate_sel restarts the window and clears valid, so the next valid
  // count is always one full window at the new setting.
  assign restart = gate_sel != gate;

  // Saturate rather than wrap
  assign tally_next = (rise && tally != 16'hffff) ? tally + 16'd1 : tally;

  // Count and load the result
  always_ff @(posedge clk or negedge reset_second) begin
    if (!reset_second) begin
      gate         <= 2'd0;
      timer        <= 20'd0;
      tally        <= 16'd0;
      count        <= 16'd0;
      valid        <= 1'b0;
      first_window <= 1'b1;
    end else if (restart) begin
      gate  <= gate_sel;
      timer <= 20'd0;
      tally <= 16'd0;
      valid <= 1'b0;
    end else if (window_end) begin
      timer        <= 20'd0;
      tally        <= 16'd0;
      count        <= tally_next;
      valid        <= !first_window;
      first_window <= 1'b0;
    end else begin
      timer <= timer + 20'd1;
      tally <= tally_next;
    end
  end

endmodule
