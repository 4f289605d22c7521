// ---------------------------------------------------------------------------
// vga_seq.sv : VGA wake-up sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// N_FAST leaves the tail and gate bias over 100 ns to settle through the
// slow replicas after the fast buffers stop. N_READY is set from the slowest
// corner: with en just after an edge, ready comes 401 ns after en, over one
// tone period after the gain and common mode have settled (293 ns).
module vga_seq #(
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

  localparam int WIDTH = $clog2(N_READY + 1);

  // en synchroniser, both edges
  logic [1:0] en_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en_sync <= 2'b00;
    else        en_sync <= {en_sync[0], en};
  end

  // wake-up count
  // Every output follows the synchronised en, so a short or late en pulse
  // never reaches two flops at once and the count always restarts from zero.
  logic [WIDTH-1:0] count;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      pwr_en <= 1'b0;
      fast   <= 1'b0;
      ready  <= 1'b0;
    end else if (!en_sync[1]) begin
      count  <= '0;
      pwr_en <= 1'b0;
      fast   <= 1'b0;
      ready  <= 1'b0;
    end else begin
      if (count != WIDTH'(N_READY)) count <= count + 1'b1;
      pwr_en <= 1'b1;
      fast   <= count < WIDTH'(N_FAST);
      ready  <= count == WIDTH'(N_READY);
    end
  end

endmodule
