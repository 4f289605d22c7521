// ---------------------------------------------------------------------------
// vga_seq_cosim.sv : vector ports for ngspice d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module vga_seq_cosim (
    input  logic [2:0] in_bits,
    output logic [2:0] out_bits
);

  // in_bits {en, rst_n, clk}, out_bits {ready, fast, pwr_en}
  vga_seq sequencer (
      .clk   (in_bits[0]),
      .rst_n (in_bits[1]),
      .en    (in_bits[2]),
      .pwr_en(out_bits[0]),
      .fast  (out_bits[1]),
      .ready (out_bits[2])
  );

endmodule
