// sar_afe_model: real-number model of hibiscus-sar's analog half (switches, array, drivers, vcm, comparator).
//
// It takes the controller's outputs and returns the comparator's decision, one at each rising clock edge. The top
// plates are computed from charge: the held sample (with the sampling network's error and kT/C noise), each bottom
// plate's move times its share of the plate, the hold leakage integrated along the plate and input voltages, and the
// part of the last move not yet settled. The decision compares the differential plate voltage with the comparator's
// trip at that common mode and trim word, plus its noise and its lean toward the decision it holds. Every parameter comes from block simulations at one corner
// and seed; the file that holds them is read at time zero (+model_params=FILE), and without it the model is ideal.

`timescale 1ns / 1ps

module sar_afe_model (
  input  logic       clk,
  input  logic       smp,
  input  logic       cal,
  input  logic [5:0] trim,
  input  logic [7:0] dp,
  input  logic       dpu,
  input  logic [7:0] dn,
  input  logic       dnu,
  input  real        vinp,
  input  real        vinn,
  output logic       dout_p,
  output logic       dout_n
);

  localparam real K_BOLTZMANN = 1.380649e-23;
  localparam int  NCM = 5;        // trip table common modes, 0.4 0.2 0.1 0.05 0 V
  localparam int  NLEAK_TOP = 10; // leakage table plate voltages, -0.1 .. 0.8 V
  localparam int  NLEAK_IN = 5;   // leakage table inputs, 0 .. 0.8 V

  // ---- parameters, ideal unless the file sets them ----
  real vref = 0.8;
  real vcm = 0.4;
  real temp_c = 27.0;
  real ratio_p [0:8];             // top-plate step over bottom-plate step: weights 1..128, then the last unit
  real ratio_n [0:8];
  real ctop_p = 4.8e-12;
  real ctop_n = 4.8e-12;
  real cm_grid [0:NCM-1] = '{0.4, 0.2, 0.1, 0.05, 0.0};
  real trip_base [0:NCM];         // trip at trim code 0 (index NCM: at vcm with cal = 1)
  real trip_bit [0:NCM][0:5];     // change of the trip when trim bit k alone is set
  real gain [0:NCM-1];            // preamp DC gain, for the latch's trip
  real gain_decision [0:NCM-1];   // preamp gain at the latch's edge, for the latch's noise (0: the DC gain)
  real noise_pre [0:NCM-1];       // preamp noise at the latch's edge, input-referred, V rms
  real noise_latch = 0.0;         // latch noise at its own input, V rms
  real latch_trip = 0.0;          // latch trip at its own input
  real memory = 0.0;              // lean toward the last decision after a DAC step, input-referred
  real settle [0:8];              // part of each bit's move still missing at the decision
  real samp_p [0:5];              // sampling error: 1, v, v^2, v^3, slope, v * slope (V, V/us)
  real samp_n [0:5];
  real leak [0:NLEAK_IN*NLEAK_TOP-1];  // current into a holding plate, A, [input][plate]

  integer seed = 1;
  bit noise_on = 1'b1;

  // ---- parameter file ----
  initial begin : read_params
    string path;
    integer fd, count, index;
    reg [8*24-1:0] key;
    real value;

    for (int k = 0; k < 9; k++) begin
      ratio_p[k] = ((k == 8) ? 1.0 : real'(1 << k)) / 256.0;
      ratio_n[k] = ratio_p[k];
      settle[k] = 0.0;
    end
    // ideal: a 0.5 mV step, code 32 at zero, and the half-step unit on while cal = 1
    for (int g = 0; g <= NCM; g++) begin
      trip_base[g] = -32 * 0.5e-3 - ((g == NCM) ? 0.25e-3 : 0.0);
      for (int k = 0; k < 6; k++) trip_bit[g][k] = real'(1 << k) * 0.5e-3;
    end
    for (int g = 0; g < NCM; g++) begin
      gain[g] = 10.0;
      gain_decision[g] = 0.0;
      noise_pre[g] = 0.0;
    end
    for (int k = 0; k < 6; k++) begin
      samp_p[k] = 0.0;
      samp_n[k] = 0.0;
    end
    for (int k = 0; k < NLEAK_IN*NLEAK_TOP; k++) leak[k] = 0.0;

    if ($value$plusargs("model_seed=%d", seed)) ;
    if ($test$plusargs("model_noise_off")) noise_on = 1'b0;

    if ($value$plusargs("model_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "sar_afe_model: can't open %0s", path);
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%s %d %g\n", key, index, value);
        if (count == -1) break;
        if (count != 3) $fatal(1, "sar_afe_model: unreadable line in %0s", path);
        case (key)
          "vref":        vref = value;
          "vcm":         vcm = value;
          "temp":        temp_c = value;
          "ratio_p":     ratio_p[checked(index, 9)] = value;
          "ratio_n":     ratio_n[checked(index, 9)] = value;
          "ctop_p":      ctop_p = value;
          "ctop_n":      ctop_n = value;
          "trip_base":   trip_base[checked(index, NCM + 1)] = value;
          "trip_bit":    trip_bit[checked(index / 10, NCM + 1)][checked(index % 10, 6)] = value;
          "gain":        gain[checked(index, NCM)] = value;
          "gain_decision": gain_decision[checked(index, NCM)] = value;
          "noise_pre":   noise_pre[checked(index, NCM)] = value;
          "noise_latch": noise_latch = value;
          "latch_trip":  latch_trip = value;
          "memory":      memory = value;
          "settle":      settle[checked(index, 9)] = value;
          "samp_p":      samp_p[checked(index, 6)] = value;
          "samp_n":      samp_n[checked(index, 6)] = value;
          "leak":        leak[checked(index, NLEAK_IN*NLEAK_TOP)] = value;
          default:       $fatal(1, "sar_afe_model: unknown parameter %0s in %0s", key, path);
        endcase
      end
      $fclose(fd);
    end
  end

  function automatic int checked(input int index, input int size);
    if (index < 0 || index >= size) $fatal(1, "sar_afe_model: index %0d out of range", index);
    return index;
  endfunction

  // ---- noise: Box-Muller on the model's own seeded stream ----
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // ---- input slope, from the last two changes of each input ----
  // An input that has not changed for more than 20 ns, or whose last two changes lie further apart, is taken as
  // still: a bench that steps a DC input must not read the step as a slope.
  real vinp_last = 0.4, vinn_last = 0.4, tin_last = 0.0;
  real slope_p = 0.0, slope_n = 0.0;
  always @(vinp or vinn) begin
    if ($realtime > tin_last && $realtime - tin_last <= 20.0) begin
      slope_p = (vinp - vinp_last) / ($realtime - tin_last);
      slope_n = (vinn - vinn_last) / ($realtime - tin_last);
    end else begin
      slope_p = 0.0;
      slope_n = 0.0;
    end
    vinp_last = vinp;
    vinn_last = vinn;
    tin_last = $realtime;
  end

  function automatic real still(input real slope);
    return ($realtime - tin_last <= 20.0) ? slope : 0.0;
  endfunction

  function automatic real sampling_error(input real v, input real slope_v_per_ns, input bit side_n);
    real s;
    s = slope_v_per_ns * 1e3;  // V/us
    if (side_n)
      return samp_n[0] + v * (samp_n[1] + v * (samp_n[2] + v * samp_n[3])) + s * (samp_n[4] + v * samp_n[5]);
    return samp_p[0] + v * (samp_p[1] + v * (samp_p[2] + v * samp_p[3])) + s * (samp_p[4] + v * samp_p[5]);
  endfunction

  // ---- hold leakage, bilinear in the leakage table ----
  function automatic real leakage(input real vtop, input real vin);
    real x, y, fx, fy;
    int i, j;
    x = (vtop + 0.1) / 0.1;
    y = vin / 0.2;
    x = (x < 0.0) ? 0.0 : (x > NLEAK_TOP - 1.001) ? NLEAK_TOP - 1.001 : x;
    y = (y < 0.0) ? 0.0 : (y > NLEAK_IN - 1.001) ? NLEAK_IN - 1.001 : y;
    i = $rtoi(x);
    j = $rtoi(y);
    fx = x - i;
    fy = y - j;
    return (1 - fy) * ((1 - fx) * leak[j*NLEAK_TOP + i] + fx * leak[j*NLEAK_TOP + i + 1])
         + fy * ((1 - fx) * leak[(j+1)*NLEAK_TOP + i] + fx * leak[(j+1)*NLEAK_TOP + i + 1]);
  endfunction

  // ---- comparator trip at a common mode and trim word, linear between the table's common modes ----
  function automatic real trip_at(input int g, input logic [5:0] word);
    real t;
    t = trip_base[g];
    for (int k = 0; k < 6; k++) if (word[k]) t += trip_bit[g][k];
    return t;
  endfunction

  function automatic real trip(input real cm, input logic [5:0] word, input logic calibrating);
    real f;
    if (calibrating) return trip_at(NCM, word) + latch_trip / gain[0];
    if (cm >= cm_grid[0]) return trip_at(0, word) + latch_trip / gain[0];
    if (cm <= cm_grid[NCM-1]) return trip_at(NCM-1, word) + latch_trip / gain[NCM-1];
    for (int g = 0; g < NCM - 1; g++) begin
      if (cm <= cm_grid[g] && cm >= cm_grid[g+1]) begin
        f = (cm_grid[g] - cm) / (cm_grid[g] - cm_grid[g+1]);
        return (1 - f) * (trip_at(g, word) + latch_trip / gain[g])
             + f * (trip_at(g+1, word) + latch_trip / gain[g+1]);
      end
    end
    return 0.0;
  endfunction

  function automatic real noise_rms(input real cm);
    int g;
    g = (cm >= 0.3) ? 0 : (cm >= 0.15) ? 1 : (cm >= 0.075) ? 2 : (cm >= 0.025) ? 3 : 4;
    return $sqrt(noise_pre[g] ** 2 + (noise_latch / ((gain_decision[g] > 0.0) ? gain_decision[g] : gain[g])) ** 2);
  endfunction

  // ---- top plates ----
  real held_p = 0.4, held_n = 0.4;     // sampled value plus leakage so far
  real top_p, top_n;
  real last_move = 0.0;                // differential change of the last move
  int  last_bit = 0;
  real t_update = 0.0;

  function automatic real dac_shift(input logic [7:0] bits, input logic unit, input bit side_n);
    real v;
    v = 0.0;
    for (int k = 0; k < 8; k++) if (bits[k]) v += (side_n ? ratio_n[k] : ratio_p[k]) * vref;
    if (unit) v += (side_n ? ratio_n[8] : ratio_p[8]) * (vref - vcm);
    return v;
  endfunction

  always @* begin
    if (cal) begin
      top_p = vcm;
      top_n = vcm;
    end else if (smp) begin
      top_p = vinp;
      top_n = vinn;
    end else begin
      top_p = held_p - dac_shift(dp, dpu, 1'b0);
      top_n = held_n - dac_shift(dn, dnu, 1'b1);
    end
  end

  // sample: the switch opens on the falling edge of smp; the input is extrapolated to that instant
  always @(negedge smp) begin
    real vp, vn, sp, sn;
    sp = still(slope_p);
    sn = still(slope_n);
    vp = vinp_last + sp * ($realtime - tin_last);
    vn = vinn_last + sn * ($realtime - tin_last);
    held_p = vp + sampling_error(vp, sp, 1'b0);
    held_n = vn + sampling_error(vn, sn, 1'b1);
    if (noise_on) begin
      held_p += gaussian() * $sqrt(K_BOLTZMANN * (temp_c + 273.15) / ctop_p);
      held_n += gaussian() * $sqrt(K_BOLTZMANN * (temp_c + 273.15) / ctop_n);
    end
    t_update = $realtime;
  end

  // leakage while holding, stepped at every clock edge
  always @(clk) begin
    real dt;
    if (!smp && !cal) begin
      dt = ($realtime - t_update) * 1e-9;
      held_p += leakage(top_p, vinp) * dt / ctop_p;
      held_n += leakage(top_n, vinn) * dt / ctop_n;
    end
    t_update = $realtime;
  end

  // the move made at a falling edge, for its settling at the next decision
  logic [7:0] dp_last = '0, dn_last = '0;
  logic dpu_last = 1'b0, dnu_last = 1'b0;
  always @(negedge clk) begin
    #0.01;
    last_move = 0.0;
    for (int k = 0; k < 8; k++) begin
      if (dp[k] && !dp_last[k]) begin
        last_move = -ratio_p[k] * vref;
        last_bit = k;
      end
      if (dn[k] && !dn_last[k]) begin
        last_move = ratio_n[k] * vref;
        last_bit = k;
      end
    end
    if (dpu && !dpu_last) begin
      last_move = -ratio_p[8] * (vref - vcm);
      last_bit = 8;
    end
    if (dnu && !dnu_last) begin
      last_move = ratio_n[8] * (vref - vcm);
      last_bit = 8;
    end
    dp_last = dp;
    dn_last = dn;
    dpu_last = dpu;
    dnu_last = dnu;
  end

  // decision: evaluate while clk is high, held by the SR latch through reset
  always @(posedge clk) begin
    real vd, cm, t;
    vd = top_p - top_n + (smp ? 0.0 : settle[last_bit] * last_move);
    cm = 0.5 * (top_p + top_n);
    t = trip(cm, trim, cal) + (dout_p ? -memory : memory);
    if (noise_on) t += gaussian() * noise_rms(cm);
    #1 dout_p <= (vd > t);
    dout_n <= !(vd > t);
  end

  initial begin
    dout_p = 1'b0;
    dout_n = 1'b1;
  end

endmodule
