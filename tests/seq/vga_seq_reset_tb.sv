// ---------------------------------------------------------------------------
// vga_seq_reset_tb.sv : sequencer outputs known under and after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module vga_seq_reset_lane #(
    parameter int    N_FAST  = 10,
    parameter int    N_READY = 17,
    parameter string LABEL   = "lane"
) (
    input logic clk
);

  logic rst_n = 1'b1;
  logic en    = 1'bx;

  logic pwr_en, fast, ready;

  vga_seq #(.N_FAST(N_FAST), .N_READY(N_READY)) dut (
      .clk, .rst_n, .en, .pwr_en, .fast, .ready
  );

  int unknowns;
  int checks;

  // count
  task automatic count_unknowns(input string when);
    logic [2:0] outputs;
    outputs = {pwr_en, fast, ready};
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        unknowns++;
        $display("%s at %0.1f ns (%s): output bit %0d is %b", LABEL, $realtime, when, bit_index,
                 outputs[bit_index]);
      end
      checks++;
    end
  endtask

  task automatic cycles_counted(input int count, input string when);
    repeat (count) begin
      @(posedge clk);
      #(10.0) count_unknowns(when);
    end
  endtask

  task automatic run;

    // clock running, en unknown, outputs not yet reset
    repeat (2) @(posedge clk);

    // assert between edges, so only the asynchronous path can clear them
    #(7.0) rst_n = 1'b0;
    #(1.0) count_unknowns("reset asserted, en unknown");
    cycles_counted(3, "in reset, en unknown");
    en = 1'b1;
    cycles_counted(3, "in reset, en high");
    en = 1'b0;
    cycles_counted(3, "in reset, en low");

    // release with en low
    #(4.0) rst_n = 1'b1;
    cycles_counted(4, "after reset, en low");

    // wake, reset in the middle, release with en high
    #(2.0) en = 1'b1;
    cycles_counted(N_FAST + 4, "wake");
    #(3.0) rst_n = 1'b0;
    #(1.0) count_unknowns("reset asserted, en high");
    cycles_counted(3, "in reset, en high");
    #(5.0) rst_n = 1'b1;
    cycles_counted(N_READY + 4, "after reset, en high");
    #(2.0) en = 1'b0;
    cycles_counted(4, "en low");

  endtask

endmodule


module vga_seq_reset_tb;

  logic clk = 1'b0;
  always #10 clk = ~clk;

  vga_seq_reset_lane #(.N_FAST(10), .N_READY(17), .LABEL("10/17")) lane_default (.clk);
  vga_seq_reset_lane #(.N_FAST(3),  .N_READY(5),  .LABEL("3/5"))   lane_short   (.clk);

  initial begin
    #(1ms);
    $display("vga_seq_reset_tb: timed out");
    $finish;
  end

  initial begin
    fork
      lane_default.run;
      lane_short.run;
    join

    $display("unknowns = %0d", lane_default.unknowns + lane_short.unknowns);
    $display("checks = %0d", lane_default.checks + lane_short.checks);
    $finish;
  end

endmodule
