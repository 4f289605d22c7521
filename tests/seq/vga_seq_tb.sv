// ---------------------------------------------------------------------------
// vga_seq_tb.sv : sequencer against its timing table
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Expected outputs from the datasheet's timing table. The synchronised en at
// an edge is en as sampled two edges before it, and the wake time counts the
// edges since that synchronised en rose.
module vga_seq_model #(
    parameter int N_FAST  = 10,
    parameter int N_READY = 17
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pwr_en,
    output logic fast,
    output logic ready
);

  localparam int SYNC_EDGES = 2;
  localparam int DEPTH      = 4096;

  bit samples[DEPTH];
  int edges_since_reset;
  int wake_edges;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges_since_reset = 0;
      wake_edges        = 0;
    end else begin
      samples[edges_since_reset % DEPTH] = en;
      if (edges_since_reset >= SYNC_EDGES && samples[(edges_since_reset - SYNC_EDGES) % DEPTH])
        wake_edges = wake_edges + 1;
      else
        wake_edges = 0;
      edges_since_reset = edges_since_reset + 1;
    end
  end

  assign pwr_en = wake_edges >= 1;
  assign fast   = wake_edges >= 1 && wake_edges <= N_FAST;
  assign ready  = wake_edges > N_READY;

endmodule


// One sequencer, its model, its checker and its cases
module vga_seq_lane #(
    parameter int    N_FAST  = 10,
    parameter int    N_READY = 17,
    parameter string LABEL   = "lane"
) (
    input logic clk
);

  localparam real PERIOD = 20.0;
  localparam real GUARD  = 1.0;

  logic rst_n;
  logic en = 1'b0;

  logic pwr_en, fast, ready;
  logic pwr_en_model, fast_model, ready_model;

  vga_seq #(.N_FAST(N_FAST), .N_READY(N_READY)) dut (
      .clk, .rst_n, .en, .pwr_en, .fast, .ready
  );

  vga_seq_model #(.N_FAST(N_FAST), .N_READY(N_READY)) model (
      .clk, .rst_n, .en,
      .pwr_en(pwr_en_model), .fast(fast_model), .ready(ready_model)
  );

  int    failures;
  int    checks;
  int    case_checks;
  string case_name = "start";

  // compare
  task automatic compare(input string when);
    if (pwr_en !== pwr_en_model || fast !== fast_model || ready !== ready_model) begin
      failures++;
      $display("%s %s at %0.1f ns (%s): pwr_en fast ready = %b%b%b, model %b%b%b", LABEL,
               case_name, $realtime, when, pwr_en, fast, ready, pwr_en_model, fast_model, ready_model);
    end
    checks      += 3;
    case_checks += 3;
  endtask

  // every cycle, midway between edges
  always @(posedge clk) begin
    #(PERIOD / 2);
    compare("cycle");
  end

  // en must stay clear of the sampling edge, so that the edge is defined
  realtime en_changed = -100.0;
  realtime last_edge  = -100.0;

  always @(en) begin
    en_changed = $realtime;
    if ($realtime - last_edge < GUARD) begin
      failures++;
      $display("%s %s: en moved %0.3f ns after an edge", LABEL, case_name, $realtime - last_edge);
    end
  end

  always @(posedge clk) begin
    last_edge = $realtime;
    if ($realtime - en_changed < GUARD) begin
      failures++;
      $display("%s %s: en moved %0.3f ns before an edge", LABEL, case_name, $realtime - en_changed);
    end
  end

  // stimulus helpers
  task automatic edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic drive_en(input logic value, input real offset);
    @(posedge clk);
    #(offset);
    en = value;
  endtask

  task automatic start_case(input string name);
    case_name   = name;
    case_checks = 0;
  endtask

  task automatic end_case;
    edges(N_READY + 4);
    if (case_checks == 0) begin
      failures++;
      $display("%s %s: no compare was made", LABEL, case_name);
    end
  endtask

  task automatic wait_for_fast_fall;
    bit was_high = 0;
    for (int count = 0; count < N_FAST + 8; count++) begin
      @(posedge clk);
      #(1.0);
      if (fast === 1'b1) was_high = 1;
      else if (was_high) return;
    end
    failures++;
    $display("%s %s: fast never fell", LABEL, case_name);
  endtask

  // ---- cases ----------------------------------------------------------------
  task automatic run;

    // reset
    start_case("power-on reset");
    #(1.0) rst_n = 1'b0;
    edges(3);
    #(7.0) rst_n = 1'b1;
    end_case;

    start_case("normal wake");
    drive_en(1'b1, 7.3);
    edges(N_READY + 6);
    drive_en(1'b0, 12.9);
    end_case;

    start_case("en low in the fast phase");
    drive_en(1'b1, 3.1);
    edges(2 + N_FAST / 2);
    drive_en(1'b0, 16.4);
    end_case;

    start_case("en low in the count");
    drive_en(1'b1, 9.8);
    wait_for_fast_fall;
    edges((N_READY - N_FAST) / 2 - 1);
    drive_en(1'b0, 4.7);
    end_case;

    // sampled by exactly one edge, then by none
    start_case("en pulse across an edge");
    drive_en(1'b1, 15.0);
    drive_en(1'b0, 2.0);
    end_case;

    start_case("en pulse between edges");
    drive_en(1'b1, 4.0);
    #(10.0) en = 1'b0;
    end_case;

    start_case("en raised again in the count");
    drive_en(1'b1, 11.2);
    wait_for_fast_fall;
    edges(1);
    drive_en(1'b0, 6.5);
    edges(2);
    #(PERIOD / 2) en = 1'b1;
    edges(N_READY + 6);
    drive_en(1'b0, 8.0);
    end_case;

    // low for less than a period, seen by one edge
    start_case("en glitch low in the count");
    drive_en(1'b1, 5.5);
    wait_for_fast_fall;
    drive_en(1'b0, 17.0);
    drive_en(1'b1, 3.0);
    edges(N_READY + 6);
    drive_en(1'b0, 8.0);
    end_case;

    // reset acts between edges, and the wake restarts once it is released
    start_case("reset during a wake");
    drive_en(1'b1, 6.1);
    wait_for_fast_fall;
    edges(2);
    #(8.3) rst_n = 1'b0;
    #(1.0) compare("reset asserted");
    edges(3);
    #(12.6) rst_n = 1'b1;
    edges(N_READY + 6);
    drive_en(1'b0, 14.2);
    end_case;

    start_case("reset during the fast phase with en low after");
    drive_en(1'b1, 2.4);
    edges(4);
    #(13.0) rst_n = 1'b0;
    #(1.0) compare("reset asserted");
    drive_en(1'b0, 10.0);
    edges(2);
    #(5.0) rst_n = 1'b1;
    end_case;

  endtask

endmodule


module vga_seq_tb;

  logic clk = 1'b0;
  always #10 clk = ~clk;

  vga_seq_lane #(.N_FAST(10), .N_READY(17), .LABEL("10/17")) lane_default (.clk);
  vga_seq_lane #(.N_FAST(3),  .N_READY(5),  .LABEL("3/5"))   lane_short   (.clk);
  vga_seq_lane #(.N_FAST(12), .N_READY(31), .LABEL("12/31")) lane_long    (.clk);

  // no count lines, so the run fails
  initial begin
    #(1ms);
    $display("vga_seq_tb: timed out");
    $finish;
  end

  initial begin
    fork
      lane_default.run;
      lane_short.run;
      lane_long.run;
    join
    #1;

    begin : totals
      int failures, checks;
      failures = lane_default.failures + lane_short.failures + lane_long.failures;
      checks   = lane_default.checks + lane_short.checks + lane_long.checks;
      if (checks == 0) failures++;
      $display("failures = %0d", failures);
      $display("checks = %0d", checks);
    end
    $finish;
  end

endmodule
