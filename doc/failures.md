# Design failures

Each design failure met while building hibiscus-sar, with its cause and fix. The figures come from schematic-level
runs made while each block was designed (`signoff sim signoff/hibiscus.toml BENCH --corner ...` on the block's
bench, or its deck in ngspice, 2026-12-24), at the corner named, tt where none is; the controller's entries come
from its Verilator, ngspice and Icarus builds.

## sar_bootstrap: gate of the switch 1.6 V above the top plate as track starts
Cause: the gate rose to vin + boost in about 1 ns, while the top plate (4.8 pF through about
300 ohm) started 0.75 V below vin: gate-to-vout 1.60 V at tt against vdd = 1.2 V.
Fix: the gate's charge from cb passes a current-limiting PMOS (MP2B, 0.15/2 um, gate on cbot),
so g rises in about 7 ns and the top plate follows; gate-to-vout now within vdd.

## sar_bootstrap: gate discharge cascode over vdd
Cause: a cascode with its gate on vdd conducts only once its source is below vdd - Vt, so at the
start of hold it saw g - m = 1.43 V (tt) and, at ss_cold, could not conduct at all without
more than vdd across it (vin + boost + Vt > 2 vdd).
Fix: MNG1's gate on ctop (it follows g in track, so m sits at g - Vt), with MNG3 (gate vdd) and
MNG2 (gate s1) below it; g - m stays near Vt while g falls.

## sar_bootstrap: bootstrap charge lost through the charging PMOS
Cause: with the slow gate rise, MPC (gate g) stayed on while ctop rose above vdd and bled cb's
charge into vdd: boost 0.81 V at ff_hot, Ron 550 ohm.
Fix: MPC's gate on n1 (between MP2 and MP2B), which reaches ctop as soon as MP2 turns on.

## sar_bootstrap: kicks on the floating capacitor
Cause: as track starts, cb floats and the channel charge of the switching gates and of x lands on
cbot and ctop: ctop rose 0.1 V above vdd with g still low (1.32 V across MP2, MPC).
Fix: 26 fF cap_cmim from cbot to vss, 6 fF from x to vss, MPC 2 um.

## sar_bootstrap: cbot below vss as track starts
Cause: with g's charge drawn from cb alone (slow gate rise), cbot fell to -0.12 V before MNB
turned on, and x with it: 1.32 V from x to vdd.
Fix: MNP (gate s2) lifts g to vdd - Vt from vdd as track starts, turning MNB on at once.

## sar_bootstrap: MNP's gate fell before g
Cause: s2 fell one gate delay after s1, while g was still at vin + boost: g - s2 = 1.55 V.
Fix: s2 is a NAND of s1 and s1 through a kit delay cell: it falls about 0.2 ns later, when g is
below vdd.

## sar_bootstrap: leakage into the low plate at ff_hot (9 nA)
A whole-ADC run put the low plate's drift at about 1.9 mV/us at ff_hot. Cause: the 3 um switch, a cross-coupled dummy of the same size and the preamp's
cal switch all leaked into the plate at 0 V, and the dummy only added to it. Fix: the dummies removed,
the switch narrowed to 1.8 um. The row then read 4.56 nA at ff_hot, the rest being the preamp's cal switch,
which the next change of the cal switches brought to 2.35 nA (below, "Cal switches against hold leakage").

## sar_bootstrap: gate ahead of the top plate after narrowing the switch
With 1.6 um and MP2B at l = 2 um, the gate rose faster than the top plate followed a 0.75 V step, and stress rose from 1.104 to 1.140 at ss_cold.
Fix: MP2B at l = 4 um.

## sar_bootstrap: stress, attempt 1: damping caps on the kit outputs
Runs at ss_cold only, 1.6 um switch. The kit delay cell's output s1d rose 0.10 vdd above vdd when s2 rose, through the NAND's other input, and s2
rose 0.07 vdd above vdd at the start of hold. Tried: cap_cmim of 3 x 3 um from s1d and from s2 to vss,
and MP2B at l = 4 um. Result: 1.037 at ss_cold, from 1.140. The kit outputs now stay within 0.03 vdd of
the rails, and the worst pairs moved to the gate discharge.

## sar_bootstrap: stress, attempt 2: more damping on s1 and s1d
Tried: 4 x 4 um on s1d, 2 x 2 um on s1, 3 x 3 um on s2, with the 1.8 um switch. Result: 1.023 at tt,
1.036 at ss_cold and 1.021 at ff_hot (bootstrap bench, schematic). This is the circuit as it stands. s1d overshoots by only 2.5 % now. What remains is g below vss against x
above vdd as tracking starts.

## sar_bootstrap: stress, attempt 3: slower track edge
Tried, at ss_cold: the input inverter's NMOS at 0.15/0.5 um and 0.15/1 um, so that s1 falls slowly, with 3 x 3 um on x. The undershoot of g grew, giving 1.037 and
1.042. A 2 x 2 um cap on m2 instead gave 1.030. None of them removes the undershoot of g. Neither was kept.
The row stays unmet with its best figure, 1.036 at ss_cold.

## bootstrap bench: first track after 18 ns of hold
Cause: the bench tracked 18 ns after the supply ramp; at ss_cold cb had not charged, Ron read
1.6 kohm (and a negative value at one step).
Fix: the bench holds for 200 ns first, as the ADC does (at least 10 T of hold between samples).

## sar_ctrl: a 38-bit output vector read wrong bits in ngspice
Cause: the wrapper first had one output vector of 38 bits; in reset, cal read 0 and trim1 read 1.
vlnggen's shim (verilator_shim.cpp) tests each output bit with `(1 << i)` on an int, so bit 31 and
every bit above it of a port wider than 32 bits is read wrongly.
Fix: two output vectors of at most 32 bits (out_a[16:0], out_b[20:0]). The Makefile checks that the
generated port table lists in_v, out_a, out_b in the order that rtl/sar_ctrl.spice assumes.

## sar_ctrl: vlnggen wrote `build/.so`
Cause: vlnggen names its output after the first argument that ends in `.v`, and the sources end in `.sv`.
Fix: the Makefile links the wrapper as build/sar_ctrl_cosim.v (Verilator reads it as SystemVerilog), so
the output is build/sar_ctrl_cosim.so.

## sar_ctrl: outputs not in the reset state before the first clock edge
Cause: with rst_n low from t = 0, Verilator sees no edge on an input that starts low, so the
`negedge rst_n` branch did not run until a clock edge; cal read 0 until the first falling clock edge.
Fix: the controller is built with `--x-initial-edge`; cal reads 1 from t = 0.

## sar_ctrl: Verilator stopped on a comment
Cause: a comment line in the wrapper that began `// Verilator ...` was read as a pragma (BADVLTPRAGMA).
Fix: the comment is reworded.

## ctrl_cosim bench: a comparison gave empty vectors
Cause: in ngspice's control language the `>` of `let y = (x > 3)` is read as output redirection, and
y is left empty.
Fix: the comparisons are written gt, ge, lt, le, eq, ne.

## sar_ctrl Icarus bench: codes off by one near transitions
Cause: inputs within 0.16 LSB of a code transition converted one code low because the bench's
comparator keeps the trimmed offset (up to half a trim step, 0.25 mV); the controller was right.
Fix: the test inputs lie half an LSB from a transition.

## Comparator (sar_preamp, sar_latch, sar_comparator)
Each entry: what was seen, its cause, the fix.

1. **Output common mode spread by the bias (analysis before the first netlist).** A tail set by
   (vdd - Vsg) / Rb moves the output common mode by 1.8x from ss_cold to ff_hot (1.08 V and a
   high Vsg against 1.32 V and a low one), more than the 0.15 to 0.3 V window, and the pair's
   Vsd at common mode 0 at ff_hot falls below 0.15 V. Fix: the voltage across Rb is
   vcm + Vsg(Mf) - Vgs(Mn) (a PMOS and an NMOS follower from vcm, gate only); the output common
   mode is then 0.163 to 0.183 V over the three corners.

2. **Bias current 1.6x too high.** The first Rb (127 kohm) was sized from a characterisation
   at a higher current, where Vgs(Mn) is larger: Vrb came out 0.5 V, not 0.32 V, the tail drew
   31 uA and the outputs sat at 0.28 V. Fix: Rb = 209 kohm (l = 40u, 9 bends).

3. **Gain below 5 with resistor loads alone.** The gain of a resistor-loaded pair is at most
   (gm/Id) x Vout, about 5 at 0.18 V and less at ff_hot. Fix: NMOS sinks carry 80 % of each
   input transistor's current, so the loads are larger for the same output common mode; the
   sinks at L = 4u so their output resistance does not eat the gain (5.3 -> 5.6 at tt).

4. **Trim step out of its window over the corners (0.35 mV at ss_cold, 0.64 mV at ff_hot).**
   The unit current was copied through an NMOS mirror in weak inversion (L = 2u) whose two
   drains sat 0.3 V apart: DIBL made the copy 1.16 (ss_cold) to 1.38 (ff_hot) of its nominal.
   Fix: a separate strong-inversion NMOS pair (0.5u/10u) for the trim reference; the step is now
   0.42 / 0.55 / 0.67 mV at ss_cold / tt / ff_hot.

5. **Input capacitance changed by 17 fF between decision states.** With a 12u/0.3u pair, a
   large input drove the conducting side's drain so high that it left saturation and its gate
   capacitance grew. Fix: a clamp of two diode-connected NMOS across the outputs and half the
   pair (6u/0.3u at 10 uA tail): 4.8 to 5.1 fF over the corners.

6. **Wrong decision after a 0.4 V DAC step.** The 20 fF band-limiting capacitor across the
   preamp outputs gave a 7 ns recovery; after 34 ns of reset about 2 mV of the overload was
   left, as large as the 0.4 mV input times the gain. Fix: capacitor removed (noise estimate
   110 -> 153 uV at tt, under 250 uV); the decision is right with 34 ns to spare.

7. **Trim step 3.7x larger in the clocked comparator than at DC (carry 31 -> 32 of 2.04 mV
   against 0.55 mV).** The latch's tail kicks both preamp outputs up by about 100 mV at each
   rising edge; the trim switches hung code-dependent capacitance (the unit drains) on each
   output, so the common-mode kick became a code-dependent differential one. Fix: all trim
   current into each output passes one PMOS cascode (gate at vss), so each output sees one
   identical drain; offset at code 32 and the 31 -> 32 step then agree with DC (0.05 mV, 0.54 mV).

8. **Trim dead at ss_cold after the cascodes (carry error 15.8 steps).** A 1u/0.5u cascode
   held its source at about 0.65 V at ss_cold, so the NMOS steering switches (gate at 1.08 V)
   were off. Fix: cascodes 8u/0.5u (weak inversion, source near 0.45 V).

9. **Cal switch too slow at ss_cold (30 kohm, 146 ns with 4.8 pF).** 0.15u/0.3u; a shorter
   0.15u/0.2u was slower still (32 kohm, the narrow device's threshold). Fix: 0.3u/0.5u,
   18 kohm (87 ns) at ss_cold.

Bench faults met on the way (not in the circuit):
- The first comparator bench ramped the supply: the bias node pb (about 3 pF of mirror gates)
  is pulled down by the 2.5 uA bias current and the preamp stayed off for about 1 us, so the
  first decisions were wrong. The bench now starts from the operating point; the start-up time
  itself stands as an open item (the specification allows 2 us before reset release).
- Source changes 18 ns before the rising edge through 1 kohm and 4.7 pF left 0.2 mV of the
  10 mV steps at the decision; the bench now changes the inputs 1 ns after the falling edge,
  through 500 ohm.
- A 3.2 us differential staircase per common mode took 20 s; the offset is now found by a
  bench-side successive approximation (14 periods, last move 2 uV).

## Whole-ADC benches (startup, dc, ripple, cp)
- **The startup deck read the supply during its ramp.** The logic threshold was taken from v(vdd) at 20 ns, in
  the middle of the 100 ns supply ramp (0.24 V), so every level was judged against 0.12 V. Fix: the supply is read
  at 150 ns, after the ramp.
- **The first residual offset at tt read -0.93 mV (trim code 31).** Cause: the comparator's trim step in the clocked
  comparator was 3.7 times its DC value (the latch's kick through code-dependent drain capacitance; the comparator
  entry above). Fix: in sar_preamp (cascodes on the trim outputs); the startup bench then read -0.04 mV, code 32.
- **The dc deck stopped on an unknown subcircuit.** sar_adc instantiated sar_comparator, a parent that no leaf list
  supplies. Fix: sar_adc includes sar_comparator.spice.
- **The cp and ripple decks measured nodes they had not saved** (the top plates inside sar_adc; the ripple's
  undisturbed supply). Fix: the save lines name xadc.topp, xadc.topn and vdd0.
- **The start-up deck echoed an empty figure.** The common modes of the five searches were printed straight from
  a vector element (`$&cmv[0]`), which the control language does not expand, and signoff voided the run. Fix: each
  element is copied into a scalar before it is printed.
- **A whole-ADC run ran 8 minutes at tt on one core against a budget of 6.** With every other setting kept,
  reltol 3e-4 in the dc, ripple and reset decks gave the same eight codes at tt (`signoff sim signoff/hibiscus.toml dc
  --corner tt` and the same deck at 3e-4, 2026-12-25) in two thirds of the time; reltol 1e-3 stopped the start-up
  deck with "timestep too small".

## Cal switches against hold leakage
- **Cause:** the 0.3u/0.5u cal switches leaked about 3 nA each into a top plate near 0 V at ff_hot, more than the
  sampling switch, because this kit's short NMOS has the higher threshold at Vgs = 0. A 0.3u/0.13u switch cut the
  leakage to about 0.3 nA but gave 199 ns of R x 4.8 pF at ss_cold against 125 ns (preamp bench, 2026-12-25), which
  would have left several millivolts on the top plates at the first search decision after a reset mid-conversion.
- **Fix:** 0.6u/0.13u, 86 ns at ss_cold; the low plate's leakage at ff_hot, switch included, is 2.36 nA (bootstrap
  bench), and the reset bench finds the same trim word after a reset at +0.75 V (0.0034 mV left at the search).

## Preamp bench: input-referred noise read at half
Cause: the noise section of benches/preamp.sp took the gain from inputs 0.4005 / 0.3995 V (a 1 mV differential step)
and divided the output change by 0.5 mV, so the gain read twice its value and the noise at the input half. The row
noise passed at 237 uV (ff_hot) on that figure. The model bench, whose .noise is referred to a differential source,
read 329 uV for the preamplifier alone at ff_hot where the preamp bench had 164 uV.
Fix: a 0.5 mV step (0.40025 / 0.39975 V). The comparator's noise is 354 / 402 / 475 uV at ss_cold / tt / ff_hot
(`signoff sim signoff/hibiscus.toml preamp`, schematic, 2026-12-25), over the row's 250 uV; the row is open.

## Model bench: the latch's noise on a seed with an offset
Cause: the latch's own noise came from .noise of a latch held in evaluation with both inputs equal, in the deck
that also searched the latch's trip, so it had mismatch. With an offset, a latch held in evaluation regenerates to
one side, its gain to xa and xb vanishes, and .noise referred 1.6 V rms to its input on three seeds of 60 (tt seeds
3, 4 and 15, ff_hot seed 3 in the CI run of commit 81b04c2). The model's decisions then went random: SNDR 15.8 dB,
and a noisy trim search that found code 25 where the noise-free one found 32. The SNDR row, judged on the nominal
runs, did not see it; the DNL runs, noise off, were right.
Fix: the latch's noise has a deck of its own (benches/model_latch_noise.sp), run at the same corner without
mismatch. The least SNDR over 20 seeds is now 58.55 / 59.17 / 57.79 dB at tt / ss_cold / ff_hot (`signoff sim signoff/hibiscus.toml model
--samples 20`, 2026-12-25), and row sndr_seeds holds it at 57 dB on every seed.

## Agree bench: the transistor codes all 0
Cause: the agree bench copies the dc deck into its run folder, but the controller's include names its cosimulation
library as $ROOT/build/sar_ctrl_cosim.so, which signoff fills in only for decks. ngspice could not load it, left the
controller's outputs low, and still exited 0, so every transistor code read 0 (tt, 2026-12-25).
Fix: the bench writes its own copy of rtl/sar_ctrl.spice with $ROOT filled in, and any line of ngspice's output
that says a library failed to load, an analysis stopped or a measure failed now stops the bench. Codes then agree
within 1 LSB.

## Model bench: a figure lost in ngspice's interleaved output
Cause: stdout and stderr of ngspice went to one log, and a "Note: Starting dynamic gmin stepping" line landed in
the middle of `noise_out_2 = ...`, so the bench could not find that figure (ff_hot seed 8 in the CI run of commit
c7f52dc). In the same run the latch's trip search on tt seed 11 stopped on ngspice's least time step.
Fix: stdout and stderr are kept in separate files, figures are read from stdout only, and both are checked for
errors. A transient that stops on its least time step is run once more with a 0.2 ns step cap (doc/sar_model.md).
