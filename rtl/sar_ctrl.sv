// sar_ctrl: successive-approximation controller of hibiscus-sar (10 bit, 1 MS/s, 14 MHz clock).
//
// Every flop is clocked on the FALLING edge of clk, so every output changes only on a falling edge
// (or at once when rst_n falls). clk is the comparator clock taken after the same kit buffers that
// clock the comparator: high = comparator evaluates, low = comparator resets. The decision taken at
// a falling edge is dout_p as held by the comparator's SR latch (1: p top plate above n); dout_n is
// its complement and is not used by the logic.
//
// Outputs: dp[k]/dn[k] = 1 puts the bottom plate of weight 2^k of side p/n at ground (0: vref);
// dpu/dnu = 1 moves that side's last unit from vref to vcm; smp = 1 tracks (sampling switches on);
// cal = 1 shorts both top plates to vcm; trim[5:0] is the comparator's offset trim word.
//
// Reset (rst_n = 0, asynchronous assert): cal = 1, smp = 0, dp = dn = dpu = dnu = 0 (bottom plates
// at vref), trim = 0, ready = 0, valid = 0, data = 0. Release passes a two-flop synchroniser.
//
// Start-up timing, counted in falling edges F1, F2, ... after rst_n rises:
//   F1, F2      synchroniser (the state machine leaves reset after F2)
//   F3..F18     wait 16 cycles with cal = 1 (the cal switches settle the top plates)
//   F18         trim[5] = 1
//   F19         decision discarded (trim settling)
//   F20..F24    five decisions; at F24 trim[5] kept if at least three were 1, and trim[4] = 1
//   ...         6 cycles a bit: trim[4] decided at F30, [3] F36, [2] F42, [1] F48, [0] F54
//   F54         ready = 1 (held until reset), cal = 0, smp = 1: the first conversion tracks.
//   ready rises 54 cycles after release (limit 80).
//
// Conversion frame, 14 cycles, back to back. Cycle k runs from rising edge Rk to R(k+1); the
// comparator evaluates in its high half and its decision is taken at its falling edge Fk.
//   F13 (prev)  data[9:0] = {D9..D0}, valid = 1, smp = 1, every bottom plate back to vref
//   F0          valid = 0
//   F1          (tracking)
//   F2          smp = 0: top plates hold (tracking F13..F2 = 3 T)
//   F3          D9 taken; dp7 = 1 if D9 = 1 else dn7 = 1       (weight 128 on the higher side to ground)
//   F4..F10     D8..D2 taken; dp6/dn6 .. dp0/dn0 likewise      (weights 64 .. 1)
//   F11         D1 taken; dpu = 1 if D1 = 1 else dnu = 1       (last unit vref -> vcm)
//   F12         D0 taken (nothing moves)
//   F13         as above: result out, valid for one cycle, tracking again
// Each DAC move happens at the falling edge, while the comparator resets; the comparator evaluates
// the settled DAC in the next high half. Code = 512 + vin / LSB: D9 = 1 for vinp > vinn.
// A reset asserted mid-conversion returns at once to the reset state and calibrates again.

`timescale 1ns / 1ps

module sar_ctrl (
  input  logic       clk,     // comparator clock after the kit buffers (high = evaluate)
  input  logic       rst_n,   // asynchronous reset, active low
  input  logic       dout_p,  // comparator decision: 1 = p top plate above n
  input  logic       dout_n,  // complement of dout_p (not used by the logic)
  output logic       smp,     // 1 = sampling switches on (track)
  output logic       cal,     // 1 = top plates shorted to vcm (calibration)
  output logic [5:0] trim,    // comparator offset trim word
  output logic [7:0] dp,      // p bottom plates of weight 128..1: 1 = ground, 0 = vref
  output logic       dpu,     // p last unit: 1 = vcm, 0 = vref
  output logic [7:0] dn,      // n bottom plates of weight 128..1: 1 = ground, 0 = vref
  output logic       dnu,     // n last unit: 1 = vcm, 0 = vref
  output logic       ready,   // calibration done (held until reset)
  output logic       valid,   // data holds a new result (one cycle)
  output logic [9:0] data     // last result, d9 = MSB
);

  localparam int unsigned WAIT_CYCLES = 16;  // cal settling before the trim search
  localparam int unsigned FRAME       = 14;  // cycles a conversion

  typedef enum logic [1:0] {S_WAIT, S_TRIM, S_CONV} state_t;

  // ---- reset synchroniser: asynchronous assert, release after two falling edges ----
  logic [1:0] rst_sync;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  logic rst_i_n;
  assign rst_i_n = rst_sync[1];

  // ---- state ----
  state_t     state;
  logic [3:0] wait_cnt;   // S_WAIT: 0..15
  logic [2:0] tbit;       // S_TRIM: trim bit under test, 5..0
  logic [2:0] tphase;     // S_TRIM: 0 = settling cycle, 1..5 = decisions
  logic [2:0] votes;      // S_TRIM: decisions that were 1
  logic [3:0] cyc;        // S_CONV: index of the last falling edge in the frame, 0..13
  logic [9:0] res;        // S_CONV: decisions D9..D0 of the running conversion

  logic [3:0] cyc_next;
  assign cyc_next = (cyc == 4'(FRAME - 1)) ? 4'd0 : cyc + 4'd1;

  logic [7:0] wmask;      // S_CONV: weight switched at this edge, F3 -> 128 .. F10 -> 1
  assign wmask = 8'b1000_0000 >> (cyc_next - 4'd3);

  logic [2:0] votes_all;  // votes including the decision at this edge
  assign votes_all = votes + {2'b00, dout_p};

  always_ff @(negedge clk or negedge rst_i_n) begin
    if (!rst_i_n) begin
      state    <= S_WAIT;
      wait_cnt <= '0;
      tbit     <= 3'd5;
      tphase   <= '0;
      votes    <= '0;
      cyc      <= '0;
      res      <= '0;
      smp      <= 1'b0;
      cal      <= 1'b1;
      trim     <= '0;
      dp       <= '0;
      dpu      <= 1'b0;
      dn       <= '0;
      dnu      <= 1'b0;
      ready    <= 1'b0;
      valid    <= 1'b0;
      data     <= '0;
    end else begin
      case (state)
        S_WAIT: begin
          wait_cnt <= wait_cnt + 4'd1;
          if (wait_cnt == 4'(WAIT_CYCLES - 1)) begin
            state   <= S_TRIM;
            trim[5] <= 1'b1;
            tbit    <= 3'd5;
            tphase  <= '0;
            votes   <= '0;
          end
        end

        S_TRIM: begin
          if (tphase == 3'd0) begin
            tphase <= 3'd1;                  // settling cycle: decision discarded
          end else if (tphase != 3'd5) begin
            tphase <= tphase + 3'd1;
            votes  <= votes_all;
          end else begin
            trim[tbit] <= (votes_all >= 3'd3);  // majority of five
            tphase     <= '0;
            votes      <= '0;
            if (tbit != 3'd0) begin
              tbit           <= tbit - 3'd1;
              trim[tbit - 1] <= 1'b1;
            end else begin
              state <= S_CONV;
              ready <= 1'b1;
              cal   <= 1'b0;
              smp   <= 1'b1;
              cyc   <= 4'(FRAME - 1);           // enter the frame at F13: tracking
            end
          end
        end

        S_CONV: begin
          cyc <= cyc_next;
          case (cyc_next)
            4'd0: valid <= 1'b0;
            4'd2: smp   <= 1'b0;
            4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10: begin
              // D9..D2: the weight 128..1 capacitor of the higher side goes to ground
              res[4'd12 - cyc_next] <= dout_p;
              if (dout_p) dp <= dp | wmask;
              else        dn <= dn | wmask;
            end
            4'd11: begin
              // D1: the higher side's last unit goes from vref to vcm
              res[1] <= dout_p;
              if (dout_p) dpu <= 1'b1;
              else        dnu <= 1'b1;
            end
            4'd12: res[0] <= dout_p;           // D0: nothing moves
            4'd13: begin
              data  <= res;
              valid <= 1'b1;
              smp   <= 1'b1;
              dp    <= '0;
              dpu   <= 1'b0;
              dn    <= '0;
              dnu   <= 1'b0;
            end
            default: ;
          endcase
        end

        default: state <= S_WAIT;
      endcase
    end
  end

  // dout_n is the complement of dout_p; the logic decides on dout_p alone.
  /* verilator lint_off UNUSEDSIGNAL */
  logic unused_ok;
  assign unused_ok = dout_n;
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
