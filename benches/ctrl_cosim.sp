ctrl_cosim: logic check of sar_ctrl (d_cosim, Verilator) inside ngspice
* Not an analog bench: dout_p/dout_n come from PWL sources with a known decision pattern.
* 14 MHz clock (T = 71.4 ns), falling edges at k*T. Reset released at 4.3 T, asserted again at
* 92.3 T (in the middle of the third conversion, after D6) and released at 96.3 T.
* Checked a quarter cycle after every falling edge k = 1..165 against the specified frame:
* reset state, 16-cycle wait, trim search by majority of 5 (expected word 101010), then the
* 14-cycle conversion frame with DAC words, smp, valid and data (codes 718 and 305).
* Prints ready_cycles, ready_cycles_again (after the reset mid-conversion), trim_word,
* conv_code, clk_to_out_ns and ctrl_errors (failed checks; 0 passes).
* Needs build/sar_ctrl_cosim.so: make cosim.

.param T=71.4n
.include ../rtl/sar_ctrl.spice

* supplies
Vdd vdd 0 {vdd}

* clock and reset
Vclk clk 0 pulse(0 {vdd} {T/2} 100p 100p {T/2-100p} {T})
Vrst rst_n 0 pwl(0 0 {4.3*T} 0 {4.3*T+100p} {vdd} {92.3*T} {vdd} {92.3*T+100p} 0
+ {96.3*T} 0 {96.3*T+100p} {vdd})

* stimulus
* placeholders: the decision pattern is written into both PWLs in .control
Vdp dout_p 0 pwl(0 0 1 0)
Vdn dout_n 0 pwl(0 0 1 0)

* device
Xctrl clk rst_n dout_p dout_n smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu
+ ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 sar_ctrl

* analysis
.control
save vdd clk rst_n dout_p smp cal trim5 trim4 trim3 trim2 trim1 trim0
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dpu dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dnu
+ ready valid d9 d8 d7 d6 d5 d4 d3 d2 d1 d0

let T = 71.4n
let kend = 166
let kb1 = 4
let kb2 = 96
let kreset = 92

* ---- decision pattern: dec[k] is what the comparator shows for the decision taken at edge k ----
* Trim search, edges n = 19..54 after release: per bit (5..0) the settling decision, then 5 votes.
* Majorities 1,0,1,0,1,0 (trim word 42); a vote window one edge early would flip bits 5 and 4.
compose tpat values 0 1 0 0 1 1  1 0 0 1 1 0  0 1 1 0 1 0  1 0 1 0 0 1  1 1 1 1 0 0  1 0 0 0 1 1
* Conversion decisions D9..D0: pattern A = 1011001110 (718), pattern B = 0100110001 (305).
compose cpa values 1 0 1 1 0 0 1 1 1 0
compose cpb values 0 1 0 0 1 1 0 0 0 1
let dec = vector(kend + 1)
let k = 0
while k le kend
  let kb = kb1
  let f0 = 0
  if k gt kreset
    let kb = kb2
    let f0 = 1
  end
  let n = k - kb
  let dec[k] = n - 2*floor(n/2)
  if (n ge 19) & (n le 54)
    let dec[k] = tpat[n - 19]
  end
  if n ge 58
    let f = floor((n - 58)/14)
    let p = n - 58 - 14*f
    if p le 9
      let dec[k] = cpa[p]
      if (f + f0) - 2*floor((f + f0)/2) eq 1
        let dec[k] = cpb[p]
      end
    end
  end
  let k = k + 1
end
* PWL: dec[k] appears 10 ns after the rising edge before edge k (as a comparator decides).
let vdd_v = @vdd[dc]
let pwp = vector(4*kend)
let pwn = vector(4*kend)
let k = 1
while k le kend
  let i = 4*(k - 1)
  let tk = (k - 0.5)*T + 10n
  let pwp[i] = tk
  let pwp[i+1] = vdd_v*dec[k-1]
  let pwp[i+2] = tk + 100p
  let pwp[i+3] = vdd_v*dec[k]
  let pwn[i] = tk
  let pwn[i+1] = vdd_v*(1 - dec[k-1])
  let pwn[i+2] = tk + 100p
  let pwn[i+3] = vdd_v*(1 - dec[k])
  let k = k + 1
end
alter @vdp[pwl] = pwp
alter @vdn[pwl] = pwn

let tstop = kend*T
tran 1n $&tstop

* ---- words read from the outputs ----
let vh = vdd_v/2
let trimw = (v(trim5) gt vh)*32 + (v(trim4) gt vh)*16 + (v(trim3) gt vh)*8
+ + (v(trim2) gt vh)*4 + (v(trim1) gt vh)*2 + (v(trim0) gt vh)
let dpw = (v(dp7) gt vh)*256 + (v(dp6) gt vh)*128 + (v(dp5) gt vh)*64 + (v(dp4) gt vh)*32
+ + (v(dp3) gt vh)*16 + (v(dp2) gt vh)*8 + (v(dp1) gt vh)*4 + (v(dp0) gt vh)*2 + (v(dpu) gt vh)
let dnw = (v(dn7) gt vh)*256 + (v(dn6) gt vh)*128 + (v(dn5) gt vh)*64 + (v(dn4) gt vh)*32
+ + (v(dn3) gt vh)*16 + (v(dn2) gt vh)*8 + (v(dn1) gt vh)*4 + (v(dn0) gt vh)*2 + (v(dnu) gt vh)
let dataw = (v(d9) gt vh)*512 + (v(d8) gt vh)*256 + (v(d7) gt vh)*128 + (v(d6) gt vh)*64
+ + (v(d5) gt vh)*32 + (v(d4) gt vh)*16 + (v(d3) gt vh)*8 + (v(d2) gt vh)*4
+ + (v(d1) gt vh)*2 + (v(d0) gt vh)
let flagw = (v(smp) gt vh)*8 + (v(cal) gt vh)*4 + (v(ready) gt vh)*2 + (v(valid) gt vh)

* ready: falling edges from each release to ready (edges sit at k*T)
let t_rdy1 = -1
let t_rdy2 = -1
meas tran t_rdy1 when v(ready)=$&vh rise=1
meas tran t_rdy2 when v(ready)=$&vh rise=2
let ready_cycles = floor(t_rdy1/T) - floor(4.3)
let ready_cycles_again = floor(t_rdy2/T) - floor(96.3)
let ready_missing = (t_rdy1 lt 0) | (t_rdy2 lt 0)
if ready_missing
  let ready_cycles = 999
  let ready_cycles_again = 999
end
* clock to output: smp falling at edge kb1 + 57 against clk falling at that edge
let t_ck = -1
let t_sm = -1
meas tran t_ck when v(clk)=$&vh fall=61
meas tran t_sm when v(smp)=$&vh fall=1
let clk_to_out_ns = (t_sm - t_ck)/1n
* kept as variables: the checks below run in the linearized plot
set ready_cycles = "$&ready_cycles"
set ready_cycles_again = "$&ready_cycles_again"
set ready_missing = "$&ready_missing"
set clk_to_out_ns = "$&clk_to_out_ns"

* the words on a uniform 1 ns grid: word[i] is the value at i ns
linearize trimw dpw dnw dataw flagw

* ---- expected state after each falling edge, from the specified frame ----
compose pow2 values 1 2 4 8 16 32 64 128 256 512
let errors = $ready_missing
let res = 0
let et = 0
let ep = 0
let en = 0
let ed = 0
let ef = 4
let k = 1
while k lt kend
  let kb = kb1
  if k gt kreset
    let kb = kb2
  end
  let n = k - kb
  if n le 17
    let et = 0
    let ep = 0
    let en = 0
    let ed = 0
    let ef = 4
  end
  if (n ge 18) & (n le 54)
    let m = floor((n - 18)/6)
    if n - 18 - 6*m eq 0
      if m gt 0
        let b = 6 - m
        let votes = dec[k-4] + dec[k-3] + dec[k-2] + dec[k-1] + dec[k]
        if votes lt 3
          let et = et - pow2[b]
        end
      end
      if m lt 6
        let et = et + pow2[5 - m]
      end
    end
    let ef = 4
    if n eq 54
      let ef = 10
      let ep = 0
      let en = 0
    end
  end
  if n gt 54
    let f = floor((n - 54)/14)
    let p = n - 54 - 14*f
    if p eq 0
      let ed = res
      let ef = 11
      let ep = 0
      let en = 0
    end
    if p eq 1
      let ef = 10
    end
    if p eq 3
      let ef = 2
      let res = 0
    end
    if (p ge 4) & (p le 13)
      let res = res + dec[k]*pow2[13 - p]
      if p le 12
        let w = pow2[12 - p]
        if dec[k] eq 1
          let ep = ep + w
        else
          let en = en + w
        end
      end
    end
  end
  let i = floor((k*T + T/4)/1n)
  let s_t = floor(trimw[i] + 0.5)
  let s_p = floor(dpw[i] + 0.5)
  let s_n = floor(dnw[i] + 0.5)
  let s_d = floor(dataw[i] + 0.5)
  let s_f = floor(flagw[i] + 0.5)
  if (s_t ne et) | (s_p ne ep) | (s_n ne en) | (s_d ne ed) | (s_f ne ef)
    let errors = errors + 1
    echo "mismatch at edge $&k: trim $&s_t/$&et dp $&s_p/$&ep dn $&s_n/$&en data $&s_d/$&ed flags $&s_f/$&ef"
  end
  if k eq kb1 + 54
    let trim_word = s_t
  end
  if k eq kb1 + 68
    let conv_code = s_d
  end
  let k = k + 1
end

* reset asserted mid-conversion acts at once (3 ns after rst_n falls): reset state
let i = floor(((kreset + 0.3)*T + 3n)/1n)
let s_t = floor(trimw[i] + 0.5)
let s_p = floor(dpw[i] + 0.5)
let s_n = floor(dnw[i] + 0.5)
let s_d = floor(dataw[i] + 0.5)
let s_f = floor(flagw[i] + 0.5)
if (s_t ne 0) | (s_p ne 0) | (s_n ne 0) | (s_d ne 0) | (s_f ne 4)
  let errors = errors + 1
  echo "reset mid-conversion not immediate"
end

let ctrl_errors = errors
echo "ready_cycles = $ready_cycles"
echo "ready_cycles_again = $ready_cycles_again"
echo "trim_word = $&trim_word"
echo "conv_code = $&conv_code"
echo "clk_to_out_ns = $clk_to_out_ns"
echo "ctrl_errors = $&ctrl_errors"
.endc
.end
