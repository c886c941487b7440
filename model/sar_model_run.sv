// sar_model_run: drives sar_adc_model for the model bench and writes each code to +codes=FILE.
// +stimulus=ramp, sine or dc selects the input; +conversions=N the number of codes kept. The sine's cycles in
// those N conversions and its level come from the model bench (+sine_cycles=K, +sine_dbfs=X).

`timescale 1ns / 1fs

module sar_model_run;

  localparam real PERIOD = 1000.0 / 14.0;     // ns, 14 MHz
  localparam real FRAME = 14 * PERIOD;        // ns a conversion
  localparam real FULL_SCALE = 0.8;           // V, differential peak

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real vinp = 0.4, vinn = 0.4;
  logic [9:0] data;
  logic valid, ready;

  sar_adc_model adc (.clk, .rst_n, .vinp, .vinn, .data, .valid, .ready);

  always #(PERIOD / 2) clk = ~clk;

  typedef enum {RAMP, SINE, DC} stimulus_t;
  stimulus_t mode = RAMP;
  string stimulus = "ramp", path = "codes.txt";
  integer conversions = 4096, fd, kept = 0;
  real vdc [0:7];
  real t_first = 0.0;
  integer sine_cycles = 0;
  real sine_dbfs = 0.0;

  function automatic real diff_input(input int k, input real t);
    case (mode)
      RAMP: return -0.81 + 1.62 * (k + 0.5) / conversions;
      SINE: return FULL_SCALE * 10.0 ** (sine_dbfs / 20.0)
                     * $sin(6.283185307179586 * sine_cycles / (conversions * FRAME) * (t - t_first));
      default: return vdc[k % 8];
    endcase
  endfunction

  initial begin
    if ($value$plusargs("stimulus=%s", stimulus)) ;
    if ($value$plusargs("codes=%s", path)) ;
    if ($value$plusargs("conversions=%d", conversions)) ;
    if (stimulus == "ramp") mode = RAMP;
    else if (stimulus == "sine") begin
      mode = SINE;
      if (!$value$plusargs("sine_cycles=%d", sine_cycles) || !$value$plusargs("sine_dbfs=%f", sine_dbfs))
        $fatal(1, "sar_model_run: a sine needs +sine_cycles and +sine_dbfs");
    end
    else if (stimulus == "dc") mode = DC;
    else $fatal(1, "sar_model_run: unknown stimulus %0s", stimulus);
    for (int k = 0; k < 8; k++) vdc[k] = -0.75 + k * 1.5 / 7;
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "sar_model_run: can't write %0s", path);

    #(2.25 * PERIOD) rst_n = 1'b1;
    wait (ready);
    if (ready !== 1'b1) $fatal(1, "sar_model_run: ready is unknown");
    $fdisplay(fd, "# trim %0d", adc.trim);
  end

  // the input of conversion k is set at the result of conversion k - 1, which starts its tracking
  integer index = 0;
  always @(posedge ready) begin
    t_first = $realtime + 3 * PERIOD;  // the first sample: smp falls 3 cycles after ready
    set_input(0, $realtime);
  end

  task automatic set_input(input int k, input real t);
    real v;
    v = diff_input(k, t);
    vinp = 0.4 + v / 2;
    vinn = 0.4 - v / 2;
  endtask

  // the sine moves between conversions too, in 5 ns steps
  always #5 if (ready && mode == SINE) set_input(index, $realtime);

  always @(posedge valid) begin
    if (ready) begin
      $fdisplay(fd, "%0d", data);
      kept++;
      index++;
      if (kept == conversions) begin
        $fclose(fd);
        $finish;
      end
      if (mode != SINE) set_input(index, $realtime);
    end
  end

endmodule
