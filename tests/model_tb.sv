// model_tb: self-checking Icarus testbench of sar_adc_model (the controller on the real-number model).

`timescale 1ns / 1fs

module model_tb;

  localparam real PERIOD = 1000.0 / 14.0;   // ns, 14 MHz
  localparam real LSB = 1.5625e-3;          // V
  localparam int  READY_EDGES = 54;
  localparam int  FRAME = 14;
  localparam int  TRACK_EDGES = 3;

  logic clk = 1'b0;
  logic rst_n;
  real vinp = 0.4, vinn = 0.4;
  logic [9:0] data;
  logic valid, ready;

  sar_adc_model adc (.clk, .rst_n, .vinp, .vinn, .data, .valid, .ready);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  string run_name = "ideal model";

  task automatic fail(input string message);
    failures++;
    $display("FAIL (%0s) at %0.1f ns: %0s", run_name, $realtime, message);
  endtask

  // ---- edges that outputs may change on ----
  realtime t_fall = -1.0, t_reset = -1.0;
  int falls = 0;
  always @(negedge clk) begin
    t_fall = $realtime;
    falls++;
  end
  always @(negedge rst_n) t_reset = $realtime;

  int ready_dropped = 0;
  always @(negedge ready) if (rst_n !== 1'b0) ready_dropped++;

  int off_edge = 0;
  realtime t_off_edge;
  always @(data or valid or ready) begin
    if ($realtime > 0.0 && $realtime != t_fall && $realtime != t_reset) begin
      if (off_edge == 0) t_off_edge = $realtime;
      off_edge++;
    end
  end

  // Icarus 13 returns 1 from $isunknown of a concatenation even when every bit is known, so the pins are
  // gathered on a wire first.
  wire [11:0] pins = {ready, valid, data};

  // ---- frame monitor, sampled just after every falling edge while converting ----
  int valid_long = 0, frame_wrong = 0, data_moved = 0, unknown = 0, frames = 0;
  int track_wrong = 0, hold_wrong = 0, track_edges = 0, hold_edges = 0;
  int edges_since = -1;
  bit valid_seen = 1'b0;
  logic [9:0] data_seen;
  always @(negedge clk) begin
    bit rose;
    #1;
    if (rst_n !== 1'b1 || ready !== 1'b1) begin
      edges_since = -1;
      valid_seen = 1'b0;
      track_edges = 0;
      hold_edges = 0;
    end else begin
      // track 3 cycles, hold 11: a shorter track leaves the top plates short of the input
      if (adc.ctrl.smp === 1'b1) begin
        if (hold_edges != 0 && hold_edges != FRAME - TRACK_EDGES) hold_wrong++;
        hold_edges = 0;
        track_edges++;
      end else begin
        if (track_edges != 0 && track_edges != TRACK_EDGES) track_wrong++;
        track_edges = 0;
        hold_edges++;
      end
      edges_since = (edges_since < 0) ? 0 : edges_since + 1;
      rose = valid && !valid_seen;
      if (valid && valid_seen) valid_long++;
      if (rose) begin
        if (edges_since != FRAME) frame_wrong++;
        edges_since = 0;
        frames++;
      end else if (edges_since > FRAME) begin
        frame_wrong++;
        edges_since = 0;
      end
      if (data !== data_seen && !rose) data_moved++;
      if ($isunknown(pins)) unknown++;
      valid_seen = valid;
    end
    data_seen = data;
  end

  // ---- checks ----
  task automatic check_reset_state(input string where);
    if ($isunknown(pins))
      fail($sformatf("%0s: unknown output bits (ready %b, valid %b, data %b)", where, ready, valid, data));
    else if (ready !== 1'b0 || valid !== 1'b0 || data !== 10'd0)
      fail($sformatf("%0s: not the reset state (ready %b, valid %b, data %0d)", where, ready, valid, data));
  endtask

  // Release just after a rising edge, then ready must be low after 53 falling edges and high after 54.
  // With forced set, the comparator's decisions at F19..F24 (the discarded one, then the five votes on
  // trim[5]) are forced to votes[5:0] in turn, which sets trim[5] by the vote alone.
  task automatic release_and_calibrate(input string where, input bit forced = 1'b0, input bit [5:0] votes = '0);
    int first, count;
    @(posedge clk);
    #5 rst_n = 1'b1;
    first = falls;
    count = -1;
    while (falls - first < 100 && count < 0) begin
      @(negedge clk);
      #1;
      if (ready === 1'b1) count = falls - first;
      if (forced && falls - first >= 18 && falls - first < 24) begin
        if (votes[23 - (falls - first)]) force adc.afe.dout_p = 1'b1;
        else                             force adc.afe.dout_p = 1'b0;
      end
      if (forced && falls - first == 24) release adc.afe.dout_p;
    end
    if (count != READY_EDGES)
      fail($sformatf("%0s: ready after %0d falling edges, expected %0d", where, count, READY_EDGES));
  endtask

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // The trim search keeps the largest code whose cal trip lies below zero (decision 1 for vd > trip, vd = 0 in
  // cal). With binary trim bits of step s: trip_base + code * s < 0, so code = ceil(-trip_base / s) - 1.
  // The model's defaults (cal trip_base -16.25 mV with its half-step unit, step 0.5 mV) give code 32. When the vote
  // on trim[5] is forced, the search of the five lower bits ends at the same place, clamped to 32..63 if the
  // bit was kept and to 0..31 if it was dropped.
  int trim_expected, trim_kept, trim_dropped;
  task automatic expect_trim();
    string path;
    integer fd, count, index;
    reg [8*24-1:0] key;
    real value, base, bits [0:5];
    bit binary;

    base = -32 * 0.5e-3 - 0.25e-3;
    for (int k = 0; k < 6; k++) bits[k] = real'(1 << k) * 0.5e-3;
    if ($value$plusargs("model_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "model_tb: can't open %0s", path);
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%s %d %g\n", key, index, value);
        if (count != 3) break;
        if (key == "trip_base" && index == 5) base = value;
        if (key == "trip_bit" && index >= 50 && index <= 55) bits[index - 50] = value;
      end
      $fclose(fd);
    end

    binary = 1'b1;
    for (int k = 1; k < 6; k++)
      if (magnitude(bits[k] - real'(1 << k) * bits[0]) > 1e-9 * magnitude(bits[0])) binary = 1'b0;
    if (!binary || bits[0] <= 0.0) begin
      fail("case file: the cal group's trim bits are not binary steps, so no expected code");
      trim_expected = -1;
      trim_kept = -1;
      trim_dropped = -1;
      return;
    end
    trim_expected = $rtoi($ceil(-base / bits[0])) - 1;
    trim_kept = clamp(trim_expected, 32, 63);
    trim_dropped = clamp(trim_expected, 0, 31);
    trim_expected = clamp(trim_expected, 0, 63);
  endtask

  function automatic int clamp(input int value, input int low, input int high);
    return (value < low) ? low : (value > high) ? high : value;
  endfunction

  task automatic check_trim(input string where, input int expected);
    if (adc.ctrl.trim !== 6'(expected))
      fail($sformatf("%0s: trim %0d, expected %0d", where, adc.ctrl.trim, expected));
  endtask

  task automatic reset_between_edges();
    @(negedge clk);
    #20 rst_n = 1'b0;
    repeat (3) @(negedge clk);
  endtask

  task automatic set_input(input real vin);
    vinp = 0.4 + vin / 2;
    vinn = 0.4 - vin / 2;
  endtask

  // The input set as a result comes out is tracked from that edge, so the next result is its code.
  task automatic convert(input real vin_lsb);
    real vin;
    int expected;
    vin = vin_lsb * LSB;
    @(posedge valid);
    #1 set_input(vin);
    @(posedge valid);
    #1;
    expected = 512 + $rtoi($floor(vin / LSB));
    if (expected < 0) expected = 0;
    if (expected > 1023) expected = 1023;
    if (data !== 10'(expected))
      fail($sformatf("vin %0.6f V (%0.1f LSB): code %0d, expected %0d", vin, vin_lsb, data, expected));
  endtask

  // DC inputs in LSB, mid-code apart from the two ends at and beyond full scale
  real dc_inputs [] = '{-600.0, -512.0, -511.5, -480.5, -300.5, -170.5, -100.5, -1.5, -0.5,
                        0.5, 1.5, 100.5, 170.5, 255.5, 480.5, 510.5, 511.5, 512.0, 600.0};

  bit check_codes;

  initial begin
    check_codes = !$test$plusargs("model_params");
    if ($value$plusargs("model_params=%s", run_name)) ;
    expect_trim();

    // reset from power-up, asserted before the first clock edge
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1 check_reset_state("reset at start");
    repeat (4) @(negedge clk);
    #1 check_reset_state("reset held over four clock edges");

    release_and_calibrate("start-up");
    check_trim("start-up", trim_expected);

    if (check_codes)
      foreach (dc_inputs[i]) convert(dc_inputs[i]);

    // reset while valid is high: valid must drop at once
    @(posedge valid);
    #20 rst_n = 1'b0;
    #0.5 check_reset_state("reset during valid");
    repeat (3) @(negedge clk);
    release_and_calibrate("after the reset during valid");
    check_trim("after the reset during valid", trim_expected);

    // reset in the middle of a conversion at +0.75 V
    @(posedge valid);
    #1 set_input(480.5 * LSB);
    @(negedge adc.ctrl.smp);
    repeat (5) @(negedge clk);
    #20 rst_n = 1'b0;
    #0.5 check_reset_state("reset mid-conversion");
    if (adc.ctrl.cal !== 1'b1) fail("reset mid-conversion: cal not set at once");
    repeat (3) @(negedge clk);
    #1 check_reset_state("reset mid-conversion, held");
    release_and_calibrate("after the reset mid-conversion");
    check_trim("after the reset mid-conversion", trim_expected);

    if (check_codes) begin
      convert(480.5);
      convert(-480.5);
    end

    // trim[5] by a forced vote: two of five drop it, three of five keep it, the discarded decision opposite
    reset_between_edges();
    release_and_calibrate("vote of two in five", 1'b1, 6'b1_10010);
    check_trim("vote of two in five", trim_dropped);
    reset_between_edges();
    release_and_calibrate("vote of three in five", 1'b1, 6'b0_01101);
    check_trim("vote of three in five", trim_kept);

    repeat (12) @(posedge valid);

    // frame monitor
    if (off_edge != 0)
      fail($sformatf("data, valid or ready changed away from a falling edge %0d times, first at %0.3f ns",
                     off_edge, t_off_edge));
    if (valid_long != 0) fail($sformatf("valid high for more than one clock period %0d times", valid_long));
    if (frame_wrong != 0) fail($sformatf("valid not every %0d cycles %0d times", FRAME, frame_wrong));
    if (data_moved != 0) fail($sformatf("data changed without a new valid %0d times", data_moved));
    if (unknown != 0) fail($sformatf("unknown output bits at %0d falling edges while converting", unknown));
    if (ready_dropped != 0) fail($sformatf("ready fell without a reset %0d times", ready_dropped));
    if (track_wrong != 0)
      fail($sformatf("smp high for other than %0d cycles %0d times", TRACK_EDGES, track_wrong));
    if (hold_wrong != 0)
      fail($sformatf("smp low for other than %0d cycles %0d times", FRAME - TRACK_EDGES, hold_wrong));
    if (frames < 10) fail($sformatf("only %0d frames converted", frames));

    $display("%0s: %0d frames, trim %0d expected at start-up", run_name, frames, trim_expected);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #500000;
    fail("timeout");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
