// ctrl_tb: self-checking Icarus testbench of sar_ctrl against a behavioural comparator and DAC.
//
// The DAC follows the array: a unit moved vref -> ground lowers its top plate by 2 LSB, the last
// unit moved vref -> vcm by 1 LSB, so the differential residual in LSB is
//   vin - 2*(dp weights) + 2*(dn weights) - dpu + dnu.
// The comparator adds its offset os (mV) and the trim: residual_mv + os - step*(trim - 32), plus
// half a step while cal = 1. Checks:
//   - no output bit unknown after reset (asserted before any clock edge)
//   - outputs change only at falling clock edges or when rst_n falls
//   - ready 54 falling edges after release; trimmed offset within half a step
//   - codes of 40 conversions equal 512 + floor(vin / LSB); valid high for one cycle a frame;
//     smp low for 11 cycles a frame, tracking 3 cycles
//   - reset mid-conversion: reset state at once, recalibration, ready again after 54 edges
// Prints failures = N, reset_unknowns = N, ready_cycles = N.
`timescale 1ns / 1ps

module ctrl_tb;
  localparam real T       = 71.4;      // ns, 14 MHz
  localparam real LSB_MV  = 1.5625;
  localparam real STEP_MV = 0.5;       // trim step

  logic clk = 1'b0;
  logic rst_n;
  logic dout_p, dout_n;
  logic smp, cal, ready, valid;
  logic [5:0] trim;
  logic [7:0] dp, dn;
  logic dpu, dnu;
  logic [9:0] data;

  sar_ctrl dut (.clk, .rst_n, .dout_p, .dout_n, .smp, .cal, .trim, .dp, .dpu, .dn, .dnu,
                .ready, .valid, .data);

  always #(T / 2) clk = ~clk;

  // ---- behavioural array and comparator ----
  real vin_lsb;   // differential input in LSB, sampled while smp = 1
  real held_lsb;
  real os_mv;     // comparator offset
  real resid_mv;
  always @(negedge smp) held_lsb = vin_lsb;

  function automatic real weight_sum(input logic [7:0] w);
    real s;
    s = 0.0;
    for (int i = 0; i < 8; i++) if (w[i]) s += 2.0 ** i;
    return s;
  endfunction

  always @(*) begin
    if (cal)
      resid_mv = os_mv - STEP_MV * ($itor(trim) - 32.0) + 0.5 * STEP_MV;
    else
      resid_mv = LSB_MV * ((smp ? vin_lsb : held_lsb) - 2.0 * weight_sum(dp) + 2.0 * weight_sum(dn)
                 - (dpu ? 1.0 : 0.0) + (dnu ? 1.0 : 0.0))
                 + os_mv - STEP_MV * ($itor(trim) - 32.0);
  end

  // The comparator decides 10 ns after the rising edge; the SR latch holds it through reset.
  always @(posedge clk) begin
    #10;
    dout_p = (resid_mv > 0.0);
    dout_n = ~dout_p;
  end

  // ---- checks ----
  int failures = 0;
  int reset_unknowns = 0;
  int ready_cycles = -1;
  int nfall = 0;
  realtime t_edge = -1.0;

  task automatic fail(input string msg);
    failures++;
    if (failures <= 20) $display("FAIL at %0t: %s", $time, msg);
  endtask

  always @(negedge clk) begin
    nfall++;
    t_edge = $realtime;
  end
  always @(negedge rst_n) t_edge = $realtime;

  wire [37:0] outs = {smp, cal, trim, dp, dpu, dn, dnu, ready, valid, data};
  always @(outs) begin
    if ($realtime > 0.0 && $realtime != t_edge) fail("output changed away from a falling edge");
  end

  // valid one cycle, smp 11 low cycles a frame, while converting
  int valid_len = 0, smp_low = 0, smp_high = 0;
  always @(negedge clk) begin
    #1;
    if (ready && rst_n) begin
      if (valid) valid_len++;
      else begin
        if (valid_len > 1) fail("valid longer than one cycle");
        valid_len = 0;
      end
      if (!smp) begin
        smp_low++;
        if (smp_high != 0 && smp_high != 3) fail($sformatf("tracked %0d cycles, not 3", smp_high));
        smp_high = 0;
      end else begin
        if (smp_low != 0 && smp_low != 11) fail($sformatf("smp low %0d cycles, not 11", smp_low));
        smp_low = 0;
        smp_high++;
      end
    end else begin
      valid_len = 0; smp_low = 0; smp_high = 0;
    end
  end

  task automatic check_reset_state(input string where);
    if ($isunknown(outs)) begin
      for (int i = 0; i < 38; i++) if ($isunknown(outs[i])) reset_unknowns++;
      fail({where, ": unknown output"});
    end
    if (outs !== {1'b0, 1'b1, 36'b0}) fail({where, ": not the reset state"});
  endtask

  // release reset just after a rising edge; count falling edges to ready
  task automatic release_and_calibrate(output int cycles);
    int n0;
    @(posedge clk); #5;
    rst_n = 1'b1;
    n0 = nfall;
    cycles = -1;
    while (nfall - n0 < 100 && !ready) @(negedge clk or posedge ready);
    if (ready) cycles = nfall - n0;
    if (cycles != 54) fail($sformatf("ready after %0d falling edges, not 54", cycles));
  endtask

  task automatic convert(input real vin, input bit check);
    int expect_code;
    vin_lsb = vin;
    @(posedge valid);
    @(posedge valid);   // the first result after the input is set belongs to it
    expect_code = 512 + $rtoi($floor(vin));
    if (expect_code < 0) expect_code = 0;
    if (expect_code > 1023) expect_code = 1023;
    if (check && data !== 10'(expect_code))
      fail($sformatf("vin %0.2f LSB: code %0d, expected %0d", vin, data, expect_code));
  endtask

  int c;
  real resid_trimmed;
  initial begin
    rst_n = 1'bx;
    vin_lsb = 0.0;
    held_lsb = 0.0;
    os_mv = 7.3;
    #1 rst_n = 1'b0;          // asserted before any clock edge
    #1 check_reset_state("reset at start");
    repeat (4) @(negedge clk);
    #1 check_reset_state("reset held");

    release_and_calibrate(c);
    ready_cycles = c;
    resid_trimmed = os_mv - STEP_MV * ($itor(trim) - 32.0);
    if (resid_trimmed > 0.5 * STEP_MV || resid_trimmed <= -0.5 * STEP_MV)
      fail($sformatf("trimmed offset %0.3f mV for os %0.2f mV", resid_trimmed, os_mv));

    for (int i = 0; i < 40; i++) convert(-512.0 + $floor(1023.0 * i / 39.0) + 0.5, 1'b1);   // half an LSB from a transition
    convert(600.0, 1'b1);     // beyond full scale: 1023
    convert(-600.0, 1'b1);    // 0

    // reset in the middle of a conversion at +0.75 V
    vin_lsb = 480.5;
    @(negedge smp);
    repeat (5) @(negedge clk);
    #20 rst_n = 1'b0;
    #0.5 check_reset_state("reset mid-conversion");
    os_mv = -4.1;
    repeat (3) @(negedge clk);
    release_and_calibrate(c);
    resid_trimmed = os_mv - STEP_MV * ($itor(trim) - 32.0);
    if (resid_trimmed > 0.5 * STEP_MV || resid_trimmed <= -0.5 * STEP_MV)
      fail($sformatf("trimmed offset %0.3f mV for os %0.2f mV", resid_trimmed, os_mv));
    convert(480.5, 1'b1);
    convert(-0.5, 1'b1);

    $display("ready_cycles = %0d", ready_cycles);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #200000;
    fail("timeout");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
