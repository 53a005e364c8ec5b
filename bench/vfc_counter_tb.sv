// Testbench of vfc_counter

`timescale 1ns / 1ps

module vfc_counter_tb;

  localparam real PERIOD = 20.0;
  localparam int unsigned CYCLE_LIMIT = 8_000_000;

  // The gate boundary is the clk rising edge that loads count. A fin edge belongs to
  // the window in which its second sampling clk edge lies, and a window starts at its
  // boundary edge, so an edge sampled for the second time on the boundary edge itself
  // counts in the new window. The model below implements this rule from the sampled
  // fin alone, without the design's flops.
  //
  // fin is driven with nonblocking assignments, so an edge placed exactly on a clk edge
  // is sampled by the next one, in the design and in the model alike.

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fin = 1'b0;
  logic [1:0]  gate_sel = 2'd0;
  logic [15:0] count;
  logic        valid;

  vfc_counter dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .fin      (fin),
    .gate_sel (gate_sel),
    .count    (count),
    .valid    (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Reference model state
  typedef enum {NONE, RESET, RESTART, LOAD} event_kind;
  typedef enum {RANDOM, DIRECTED, FIRST} window_kind;

  bit          in_reset = 1'b0;
  int unsigned release_edges = 0;
  bit          running = 1'b0;
  int unsigned cycle = 0;
  realtime     cycle_zero_time = 0.0;
  logic [1:0]  model_gate = 2'd0;
  int unsigned window_start = 0;
  int unsigned tally = 0;
  bit          first_window = 1'b1;
  bit          last_sample = 1'b0;
  bit          pending_rise = 1'b0;
  int unsigned expected_count = 0;
  bit          expected_valid = 1'b0;
  event_kind   model_event = NONE;
  window_kind  ended_kind = RANDOM;
  bit          window_directed = 1'b0;
  bit          next_directed = 1'b0;
  int unsigned loads = 0;

  // Bench results
  int unsigned failures = 0;
  int unsigned unknown_outputs = 0;
  int unsigned other_failures = 0;
  int unsigned checks [0:2] = '{0, 0, 0};
  int unsigned caught [0:2] = '{0, 0, 0};
  int unsigned directed_count = 0;
  int unsigned total_cycles = 0;
  bit          checking = 1'b0;
  logic [16:0] last_outputs;
  string       verdict;
  int          seed = 32'h2f6b_91c3;

  function automatic int unsigned gate_cycles(input logic [1:0] gate);
    return 1 << (14 + 2 * gate);
  endfunction

  // Reset the model
  task automatic model_reset();
    if (!in_reset) begin
      in_reset       = 1'b1;
      model_event    = RESET;
      expected_count = 0;
      expected_valid = 1'b0;
    end
    release_edges   = 0;
    running         = 1'b0;
    model_gate      = 2'd0;
    tally           = 0;
    first_window    = 1'b1;
    pending_rise    = 1'b0;
    window_directed = 1'b0;
    next_directed   = 1'b0;
  endtask

  // Step the model on one clk edge
  task automatic model_step();
    // Leave reset on the second clk edge that samples rst_n high, as the design's
    // reset synchroniser does. That edge is cycle 0 and starts the first window.
    if (!running) begin
      in_reset = 1'b0;
      release_edges++;
      if (release_edges == 2) begin
        running         = 1'b1;
        cycle           = 0;
        cycle_zero_time = $realtime;
        window_start    = 0;
      end
      return;
    end
    cycle++;

    // Restart on a new gate_sel, or end the window
    if (gate_sel != model_gate) begin
      model_gate      = gate_sel;
      window_start    = cycle;
      tally           = 0;
      expected_valid  = 1'b0;
      model_event     = RESTART;
      window_directed = next_directed;
      next_directed   = 1'b0;
    end else if (cycle - window_start == gate_cycles(model_gate)) begin
      expected_count  = tally;
      expected_valid  = !first_window;
      ended_kind      = first_window ? FIRST : window_directed ? DIRECTED : RANDOM;
      first_window    = 1'b0;
      window_start    = cycle;
      tally           = 0;
      model_event     = LOAD;
      window_directed = next_directed;
      next_directed   = 1'b0;
      loads++;
    end

    // Count the edge whose second sampling edge this is, saturating
    if (pending_rise && tally < 16'hffff)
      tally++;
    pending_rise = 1'b0;

    // Take a rise only between two samples taken after the reset
    if (cycle >= 2 && !last_sample && fin)
      pending_rise = 1'b1;
    last_sample = fin;
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      model_reset();
    else
      model_step();
  end

  // Compare the outputs half a cycle after each clk edge
  always @(negedge clk) begin
    if (checking) begin
      if (^{count, valid} === 1'bx) begin
        unknown_outputs++;
        if (unknown_outputs <= 5)
          $display("%0t: unknown output, count %b valid %b", $realtime, count, valid);
      end

      case (model_event)
        LOAD: begin
          checks[ended_kind]++;
          verdict = "ok";
          if (count !== expected_count[15:0] || valid !== expected_valid) begin
            failures++;
            caught[ended_kind]++;
            verdict = "MISMATCH";
          end
          $display("window %0d, gate_sel %0d, %s: count %0d, expected %0d, valid %b, %s",
                   loads, model_gate, ended_kind.name(), count, expected_count, valid, verdict);
        end
        RESET, RESTART: begin
          if (valid !== expected_valid || (model_event == RESET && count !== 16'd0)) begin
            failures++;
            other_failures++;
            $display("%0t: %s gave count %0d valid %b", $realtime, model_event.name(), count, valid);
          end
        end
        NONE: begin
          if ({count, valid} !== last_outputs) begin
            failures++;
            other_failures++;
            $display("%0t: outputs changed outside a window end", $realtime);
          end
        end
      endcase
      model_event  = NONE;
      last_outputs = {count, valid};
    end
  end

  // Stop a run that hangs
  always @(posedge clk) begin
    total_cycles++;
    if (total_cycles > CYCLE_LIMIT)
      $fatal(1, "no end after %0d clk cycles", CYCLE_LIMIT);
  end

  // Draw a duration between two limits in ns, to 1 ps
  function automatic realtime draw(input realtime low, input realtime high);
    int unsigned span;
    span = int'((high - low) * 1000.0);
    return low + ($unsigned($random(seed)) % span) / 1000.0;
  endfunction

  function automatic realtime next_boundary();
    return cycle_zero_time + (window_start + gate_cycles(model_gate)) * PERIOD;
  endfunction

  // Apply a reset with fin held high through it
  task automatic apply_reset(input realtime low_time);
    fin <= 1'b1;
    #(draw(2.0 * PERIOD, 3.0 * PERIOD));
    rst_n = 1'b0;
    #1 checking = 1'b1;
    #(low_time);
    rst_n = 1'b1;
    #(draw(4.0 * PERIOD, 9.0 * PERIOD));
    fin <= 1'b0;
  endtask

  // Change gate_sel between clk edges and wait for the restart
  task automatic set_gate(input logic [1:0] gate);
    @(negedge clk);
    gate_sel = gate;
    @(negedge clk);
  endtask

  // Random pulses on fin until the given number of windows has ended
  task automatic random_windows(input int unsigned windows, input realtime shortest,
                                input realtime longest);
    int unsigned target;
    target = loads + windows;
    while (loads < target) begin
      #(draw(shortest, longest)) fin <= 1'b1;
      #(draw(shortest, longest)) fin <= 1'b0;
    end
  endtask

  // Random pulses until the given time, ending low
  task automatic pulses_until(input realtime stop);
    realtime low_time;
    realtime high_time;
    forever begin
      low_time  = draw(1.1 * PERIOD, 60.0 * PERIOD);
      high_time = draw(1.1 * PERIOD, 60.0 * PERIOD);
      if ($realtime + low_time + high_time > stop)
        break;
      #(low_time) fin <= 1'b1;
      #(high_time) fin <= 1'b0;
    end
    #(stop - $realtime);
  endtask

  // One rising fin edge at each of the next boundaries, offsets in half cycles
  task automatic directed_windows(input int unsigned boundaries);
    realtime boundary;
    int      offset;
    for (int unsigned index = 0; index < boundaries; index++) begin
      // Step through the 15 offsets with a stride of 7, so that the two offsets that
      // move an edge across the boundary never fall on neighbouring windows, where
      // their errors would cancel.
      offset = (7 * directed_count) % 15 - 7;
      directed_count++;
      boundary = next_boundary();
      pulses_until(boundary - 12.0 * PERIOD);
      window_directed = 1'b1;
      next_directed   = 1'b1;
      #(boundary + offset * PERIOD / 2.0 - $realtime) fin <= 1'b1;
      #(6.0 * PERIOD) fin <= 1'b0;
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("reset with fin high, gate_sel 0");
    #(draw(1.0, 15.0));
    apply_reset(draw(3.0 * PERIOD, 6.0 * PERIOD));
    random_windows(2, 1.1 * PERIOD, 60.0 * PERIOD);

    $display("directed edges, gate_sel 0");
    directed_windows(15);
    $display("directed edges, gate_sel 1");
    set_gate(2'd1);
    directed_windows(15);

    $display("random edges, gate_sel 0");
    set_gate(2'd0);
    random_windows(10, 1.1 * PERIOD, 60.0 * PERIOD);
    $display("random edges, gate_sel 1");
    set_gate(2'd1);
    random_windows(3, 1.1 * PERIOD, 60.0 * PERIOD);
    $display("random edges, gate_sel 2");
    set_gate(2'd2);
    random_windows(2, 1.1 * PERIOD, 60.0 * PERIOD);

    $display("fast fin, gate_sel 2, count saturates");
    random_windows(1, 1.1 * PERIOD, 2.0 * PERIOD);

    $display("reset in a window with fin high, gate_sel 1");
    set_gate(2'd1);
    random_windows(1, 1.1 * PERIOD, 60.0 * PERIOD);
    #(draw(1000.0 * PERIOD, 9000.0 * PERIOD));
    apply_reset(draw(1.0 * PERIOD, 4.0 * PERIOD));
    random_windows(2, 1.1 * PERIOD, 60.0 * PERIOD);

    $display("directed edges, gate_sel 3");
    set_gate(2'd3);
    directed_windows(2);
    #(4.0 * PERIOD);

    $display("directed checks: %0d, failed %0d", checks[DIRECTED], caught[DIRECTED]);
    $display("random checks: %0d, failed %0d", checks[RANDOM], caught[RANDOM]);
    $display("first windows after reset: %0d, failed %0d", checks[FIRST], caught[FIRST]);
    $display("other failures: %0d", other_failures);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
