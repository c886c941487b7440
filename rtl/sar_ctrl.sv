// sar_ctrl: successive-approximation controller of hibiscus-sar (10 bit, 1 MS/s, 14 MHz clock).
// After reset it holds the comparator's inputs at vcm, searches the 6-bit offset trim word by a majority of five
// decisions a bit and raises ready; then it converts back to back, one 14-cycle frame a result. Every flop runs
// on the falling edge of the comparator's own clock, so the DAC moves only while the comparator resets.
// The frame and start-up tables are in doc/sar_ctrl.md.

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
