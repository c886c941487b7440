// sar_ctrl_cosim: sar_ctrl for ngspice's d_cosim (Verilator, built with `ngspice vlnggen`).
//
// vlnggen maps the d_cosim instance's pins onto the top module's ports in the order of the
// generated C++ class, which need not be the source order: the inputs are one vector, and
// d_cosim pin i of a vector is its bit (msb - i), so the first pin listed is the MSB.
// The outputs are two vectors of at most 32 bits each: the vlnggen shim tests output bits with
// (1 << i) on an int, which reads wrong bits for i >= 31 of a port wider than 32 bits
// (a 38-bit vector read cal as 0 and trim1 as 1 in reset). The Makefile checks that the
// generated port table lists out_a before out_b, the order rtl/sar_ctrl.spice assumes.
//
// d_cosim pins:  [clk rst_n dout_p dout_n]
//                [smp cal trim5..trim0 dp7..dp0 dpu  dn7..dn0 dnu ready valid d9..d0]
//                 \------------- out_a[16:0] ------/ \------------ out_b[20:0] -------/

`timescale 1ns / 1ps

module sar_ctrl_cosim (
  input  logic [3:0]  in_v,   // {clk, rst_n, dout_p, dout_n}
  output logic [16:0] out_a,  // {smp, cal, trim[5:0], dp[7:0], dpu}
  output logic [20:0] out_b   // {dn[7:0], dnu, ready, valid, data[9:0]}
);

  sar_ctrl u_ctrl (
    .clk   (in_v[3]),
    .rst_n (in_v[2]),
    .dout_p(in_v[1]),
    .dout_n(in_v[0]),
    .smp   (out_a[16]),
    .cal   (out_a[15]),
    .trim  (out_a[14:9]),
    .dp    (out_a[8:1]),
    .dpu   (out_a[0]),
    .dn    (out_b[20:13]),
    .dnu   (out_b[12]),
    .ready (out_b[11]),
    .valid (out_b[10]),
    .data  (out_b[9:0])
  );

endmodule
