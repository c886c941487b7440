// sar_adc_model: hibiscus-sar for chip simulations, the real controller (rtl/sar_ctrl.sv) on the real-number
// model of the analog half (sar_afe_model). The pins are the macro's logic pins and the two inputs as reals (V).

`timescale 1ns / 1ps

module sar_adc_model (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vinp,
  input  real        vinn,
  output logic [9:0] data,
  output logic       valid,
  output logic       ready
);

  logic dout_p, dout_n, smp, cal, dpu, dnu;
  logic [5:0] trim;
  logic [7:0] dp, dn;

  sar_ctrl ctrl (.clk, .rst_n, .dout_p, .dout_n, .smp, .cal, .trim, .dp, .dpu, .dn, .dnu,
                 .ready, .valid, .data);

  sar_afe_model afe (.clk, .smp, .cal, .trim, .dp, .dpu, .dn, .dnu, .vinp, .vinn, .dout_p, .dout_n);

endmodule
