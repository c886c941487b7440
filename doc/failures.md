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

## sar_comparator: two-stage preamp: input capacitance change over 5 fF with the 6u/0.3u pair
Cause: with the first stage's drains at 0.15 V, the input device's gate capacitance between the
fully-on and fully-off states differed by 5.08 fF at tt. The off device's gate sees the tail,
held by the other side, while the on device's gate is bootstrapped by its own source.
Fix: the same area drawn 4.5u/0.4u, with less overlap: 4.65 fF at tt, 4.82 fF at ff_hot.

## sar_comparator: trim step over 0.70 mV at ff_hot
Cause: the 4.5u/0.4u pair runs at twice the current density, so its gm at ff_hot is about 15 %
lower, and step = 2 Iu / gm reached 0.79 mV.
Fix: the reference Mpd2 went from 23 to 27 fingers, so Iu = Itail / 540: 0.43 to 0.67 mV.

## sar_comparator: wrong decision after a 0.4 V DAC step in reset
Cause: with a 10.5 uA second tail and a 20 um2 second pair, the first stage's drains (24 kohm
against the second pair's gate) and the second stage's outputs each settled with about 5 ns, and
the preamplifier was still 13 mV off at the clock edge after the step. The comparator decided
outp where outn was right.
Fix: the second tail doubled to 8 Ib and its pair shortened to 16u/0.6u. The DAC-step decisions
are right with 34 ns of margin at every corner.

## sar_comparator: gain under 8 at ff_hot after that fix
Cause: the shorter second pair and the halved load left 7.64 at ff_hot.
Fix: the second-stage resistor from 37 to 45 kohm, output common mode 0.24 V at tt: 8.83 at
ff_hot.

## sar_comparator: gain under 8 at ff, 1.08 V, 85 C
Cause: at the low supply the bias current is 17 % lower, and the output common mode fell from
0.253 V to 0.218 V. A2 follows the resistor's voltage, so the gain fell from 8.83 at ff_hot to
7.44 there.

The gain was raised by sending more of the side current into the sinks with a larger Rl2, which
keeps the output common mode. A larger Rl2 slows the output after a DAC step, and that decision
is close (see the figures), so each change was judged by the preamplifier's output 0.3 ns before
the edge that follows the step, with the input 0.4 mV past the trip:

| second stage | gain, ff 1.08 V 85 C | output before the edge, tt / ss_cold |
|---|---|---|
| previous: 10 sink fingers of 4u/4u (2 Ib), Rl2 44u | 7.44 | -3.2 / -2.1 mV |
| 14 fingers of 4u/4u (2.8 Ib), Rl2 73u | 10.3 | +2.0 mV at tt, wrong |
| 12 fingers of 4u/4u (2.4 Ib), Rl2 55u | 8.66 | -1.9 / +1.6 mV, wrong at ss_cold |
| second tail 48 fingers, 14 fingers of 4u/4u, Rl2 44u | 7.97 | -2.7 / -0.6 mV |
| second tail 48 fingers, 16 fingers of 2u/2u, Rl2 55u | 8.82 | -3.3 / -1.2 mV, 54 uW at tt |
| 13 fingers of 2u/2u (2.6 Ib), Rl2 63u | 9.08 | -3.0 / -0.4 mV |
| 12 fingers of 2u/2u (2.4 Ib), Rl2 55u | 8.38 | -3.5 / -1.9 mV |

The gain is from the preamp bench. The output is from the comparator bench's deck at tt and
ss_cold with its offset search left out (the trips set to 0, since the circuits are nominal),
schematic, 2026-12-25.

Fix: the last row. The shorter sink fingers halve the drain capacitance on the outputs, so the
larger resistor settles about as fast as the previous one, and the power is unchanged.

## sar_comparator: trim code spread over 6.4 codes at ss_cold (open)
Cause: the input pair's dVt on the 20 start-up seeds, 2.84 mV against 2.32 mV expected, which is
6.62 codes alone (see the section on the start-up seeds). The rest of the offset came to 0.69 mV
rms over the 20 seeds.

What was tried:

| change | result |
|---|---|
| second-stage gain raised by 12 % (drawn) | 6.98 codes on 20 seeds, against 6.92 before; of seeds 1 to 6 only seed 1 moved, by one code |
| latch M3 to M6 at four times the area | latch share 0.40 mV rms against 0.44 mV on six seeds |
| input pair 4.5u/0.6u or 6u/0.45u (2.7 um2) | input capacitance change 6.1 to 7.2 fF |
| input pair 3u/0.7u or 2.5u/0.8u (2.1 or 2.0 um2) | gain 6.2 and 5.5 at ff, 1.08 V; tail headroom 0.127 and 0.107 V at ss_cold; capacitance change 5.09 and 5.26 fF at ff_hot |

The 20-seed run is `signoff sim signoff/hibiscus.toml startup --corner ss_cold --samples 20`,
schematic, 2026-12-25; the pair sizes were run on the preamp bench.

Fix: none within sizes. The row needs one of the changes named at the end of the section on the
start-up seeds.

## sar_comparator: trimmed offset moves with common mode at ff_hot (open)
The trim is a current into the first stage's drains, so at the trip (d1p = d1n) it is referred to
the input as dI / gm of one input device. The loads and the pair's output resistance drop out,
because both drains sit at the same voltage there. The trip therefore follows gm alone, and gm
falls at low common mode because the pair's gm/Id falls with its Vsd.

The figures below are schematic runs of 2026-12-25. At ff_hot (preamp bench,
`signoff sim signoff/hibiscus.toml preamp --corner ff_hot`) the code-0 trip goes from -21.55 mV at
common mode 0.4 V to -22.19 mV at 0, 3.0 % larger. Over the same range the first-stage drains
rise by 1.0 %, so the tail current rises by about 1 % (the tail's output resistance) and partly
cancels the loss. A single 4.5u/0.4u input device in a plain ngspice deck (gate solved for
5.3 uA at each Vsd, ff_hot) has gm/Id 13.54 at Vsd 0.62 V and 13.08 at 0.23 V (3.4 %). We swept
the other shapes of the same 1.8 um2 area (3u/0.6u, 6u/0.3u, 2.25u/0.8u) and 2.5 to 10 uA, and
every one lost 3 to 6 %. Even 0.29 V to 0.62 V costs 2.4 %. A lower first-stage output level
alone would therefore remove only about a fifth of the shift, and the pair's shape cannot fix it
within the input-capacitance and matching limits.

Making the tail current rise faster at low common mode has the wrong trend over the corners.
The extra slope is about the same at every corner, while the gm/Id loss is largest at ff_hot,
where the pair has the least Vsd. At ss_cold the tail already sits at its knee (0.17 V at common
mode 0.4 V), and that knee cancels most of the loss there. These runs did not help:

| change | ss_cold | tt | ff_hot | ff_hot step |
|---|---|---|---|---|
| as drawn (mirror at L = 2u) | 0.04 mV | 0.27 mV | 0.64 mV | 0.673 mV |
| every mirror device on pb at L = 1u, same W/L | 0.14 mV | 0.16 mV | 0.57 mV | 0.694 mV |
| the same at L = 0.7u | 0.27 mV | 0.06 mV | 0.51 mV | 0.708 mV |
| 2 of the 20 tail fingers at L = 0.4u | 0.02 mV | 0.25 mV | 0.61 mV | 0.685 mV |

The figure is trim_cm_shift_mv of the preamp bench, run at each corner on the changed netlist.
Lengthening the tail to 4u, tried before, gave 0.75 mV at ff_hot.

The trim's share is also not the larger part of the start-up row. In the start-up run
(`signoff sim signoff/hibiscus.toml startup --corner ff_hot --samples 4`, schematic, 2026-12-25)
the offset moved from common mode 0.4 V to 0 by -0.05, -0.13, -0.23 and +0.19 mV at codes 38, 31,
27 and 35. At 0.02 mV a code, the trim explains at most 0.12 mV of these, with signs that do not
follow the code, so most of the movement is mismatch that depends on common mode. The comparator
bench's five untrimmed samples moved by 0.04 mV at most, and the difference between the two
benches is not yet understood.

Fix: none yet. It needs a trim current that scales with the pair's gm, or a pair Vsd that does
not depend on the input common mode, so the circuit stays as drawn until one of those is built.

## sar_comparator: where the trimmed offset's movement comes from
We shifted one device at a time by one sigma of each kit mismatch term (dVt, mobility, 2 nm of
length, 4 nm of width; 0.22 % for 90 um2 of rppd) in a copy of the preamplifier, and found the trip
at common mode 0.4 V and at 0 with the preamp bench's Newton search (DC, ff_hot, code 32,
schematic, 2026-12-25). The trimmed movement adds the trim's own part, 2.96 % of the offset it
cancels at 0.4 V. Terms under 3 uV are left out.

| device, term | offset at 0.4 V | own movement | trimmed movement |
|---|---|---|---|
| Mip or Min, dVt | 1.65 mV | 0 | 48 uV |
| Mip or Min, length | 0.26 mV | 11 uV | 19 uV |
| M2p or M2n, dVt | 0.41 mV | 30 uV | 18 uV |
| Msp or Msn, dVt | 0.13 mV | 8 uV | 4 uV |
| M2p or M2n, length | 0.10 mV | 7 uV | 4 uV |
| Rlp or Rln | 0.27 mV | 11 uV | 3 uV |
| Rl2p or Rl2n | 0.09 mV | 6 uV | 3 uV |
| sum (root of squares, both sides) | | 53 uV | 79 uV |

The preamplifier alone thus gives 79 uV of sigma, or about 0.17 mV for the worst of 20 seeds.
Two thirds of it is the trim's own move against the input pair's dVt, which no size can shrink
within the input-capacitance limit. The pair's output resistance (its length mismatch) is a small
share. The start-up runs moved about twice as much, so we repeated the DC search on the exact
netlists of the four start-up seeds (the start-up deck with the controller's trim and cal outputs
cut, the found code forced and DC sources on the top plates). The preamplifier's DC trip moved by
+0.07, -0.02, -0.16 and +0.07 mV, against -0.05, -0.13, -0.23 and +0.20 mV in the transient run.
The DC trip at 0.4 V sat at 1.36, 1.01, 1.17 and -0.99 mV, so after the trim about 1.1 mV (input
referred) of offset comes from outside the preamplifier's DC path, that is from the latch or from
the decision's dynamics. Referred through a gain that is 7 to 13 % lower at common mode 0, it
moves by -0.12, -0.11, -0.07 and +0.13 mV, which is the rest of the movement.

That 1.1 mV is not the latch's regenerative pairs. With M3/M4 at 6u/0.4u and M5/M6 at 12u/0.4u
(three times the area) the same four seeds found the same codes and moved by -0.04, -0.12, -0.22
and +0.17 mV, a tenth less, so the sizes were kept. Cal switch leakage is not a cause either: with
3 um long cal switches the run gave the same codes and movements to within 0.01 mV. The remaining
candidates are the latch's input pair and the kickback of the decision onto the top plates, which
float in the start-up bench but are driven through 500 ohm in the comparator bench. That
difference in drive is the likely reason the comparator bench moved by 0.04 mV at most. Both
runs are `signoff sim signoff/hibiscus.toml startup --corner ff_hot --samples 4` on a changed
copy of the netlist (schematic, 2026-12-25).

## sar_comparator: noise figures read half in the new noise loop
Cause: the loop over trim codes took the gain from inputs moved by +-0.25 mV each way (1 mV of
difference) divided by 0.5 mV, the same slip that once halved every noise figure here
(doc/failures.md). The first run showed 97 uV at tt and a gain of 46.
Fix: the step divided by 1 mV; the gain now agrees with the DC section's (22.6 at tt).

## sar_comparator: trip search lost at the end codes once the gain doubled
Cause: the Newton search started from zero input. At code 0 the trip is near -20 mV, so with a
gain of 22 the start is clipped, the slope there is near zero, and the first step went to 0.3 V.
Fix: the search starts from (code - 32) x 0.6 mV and no step is larger than 5 mV. Three steps
then give the carry error to 0.001 step.

## sar_comparator: equaliser transient started from the wrong state
Cause: ngspice starts a transient from a source's dc value, not its pulse's first level, so the
input never sat 50 mV past the trip before the edge. The runs were also selected by comparing a
variable with a letter, which ngspice reads as a vector name, so two runs were alike.
Fix: the dc value is altered with the pulse, and the runs are numbered.

## sar_comparator: decisions after a DAC step with the equaliser
The comparator bench still ties eq low, so its decisions depend on the preamplifier forgetting the
last one within 35 ns. With the higher gain and the slower first stage it forgets less. At tt the
decision-time pattern (10 mV on one side, then 0.4 mV on the other) leaves the preamplifier's
output at +1.8 mV where +9 mV is due, so the decisions are still right (1.24 to 1.26 ns), but the
output after the 0.4 V DAC step is +74 mV where -9 mV is due, and the three DAC-step decisions are
wrong.

We added an ideal eq pulse (high for 10 ns from each falling clock edge) to a copy of the
comparator deck, with the trips set to zero since the circuit is nominal. At tt the output is
then 8.4 mV at the decision-time edges and the decisions take 1.11 ns. After the DAC step,
however, the top plate (500 ohm and 4.7 pF in that deck) is still 4 mV (tt) to 7 mV (ss_cold)
from settled when eq falls, and the preamplifier follows that residue before it turns. The table
gives the preamplifier's output at the rising edge after the step, where it should be about
-9 mV (tt) and -11 mV (ss_cold):

| variant | noise at ff_hot | tt | ss_cold |
|---|---|---|---|
| first-stage sinks 0.6 of the side current, outputs 2 x 20 fF | 184 uV | +1.5 mV, wrong | |
| sinks 0.6, 2 x 10 fF (as drawn) | 223 uV | -3.0 mV | +3.7 mV, wrong |
| sinks 0.6, no output capacitors | 249 uV | -4.6 mV | +0.15 mV, right without margin |
| sinks 0.7, 2 x 10 fF | 210 uV | -2.0 mV | +6.9 mV, wrong |
| sinks 0.5, no output capacitors | | | -1.7 mV |

Schematic, 2026-12-25, the comparator deck's pattern run by hand with `ngspice -b` on the
netlists of `signoff sim signoff/hibiscus.toml comparator --corner CORNER`; the noise is the
preamp bench's figure at code 32.

Every variant quiet enough for the noise row needs a smaller residue at the release than this
deck leaves at 10 ns. With the circuit as drawn and eq held for 12, 14 and 16 ns, the output at
that edge at ss_cold is -2.4, -5.5 and -6.9 mV, right each time (same deck). We kept 2 x 10 fF as
a compromise and left the release time to the pulse generator.
Fix: the comparator drives eq from its own pulse generator (sar_eqpulse), which holds it until about 1.85
times the drivers' time to settle within 3 mV (19.4 ns at ss_cold); see the sar_eqpulse notes below.

## sar_eqpulse: pulse ended before the drivers had settled at ss_cold
Cause: the first replica (the driver's
starved pull-up into twice the driver's gate load, detected at mid-rail) followed the driver's gate
ramp, 1.28 times slower at ss_cold than at ff_hot, while the top plate's settling is 1.52 times slower
because the vref holders recover slowly there. It ended 1.0 ns before the 3 mV point at ss_cold and
0.4 ns after it at ff_hot. A kit nand4 with tied inputs as a high-threshold detector was worse (2.3 ns
early at ss_cold). Fix: a MIM load instead of gate dummies and a PMOS twice as long, which scales with
the settling at every corner (1.82 to 1.91 times the 3 mV point as built).

## sar_eqpulse: gate-load dummies slowed every comparator run
Cause: the 24u PMOS and 4u NMOS dummies on rg
cost about 3.4 s of a 19 s pattern transient. Fix: the MIM capacitor; vref left the port list.

## sar_eqpulse: memory after the noise change of the preamplifier
Cause: with output caps for noise the
preamplifier's poles are near 7 ns at tt, and a release when the bench's top plate is still 8 mV away
left 0.265 mV of bias at tt, and both decisions at 0.156 mV past the trip were wrong. Fix: the pulse to
about 1.85 times the drivers' 3 mV point (the MIM from a 4.9u to a 6.2u square), as in the tables above.

## latch_noise bench: a free-running trrandom source was too slow
Cause: a trrandom source puts a breakpoint every TS through the whole period, and after each one ngspice
restarts from a tenth of the step. With TS = 20 ps a decision took 0.43 s of CPU, so a few hundred would
have taken minutes.
Fix: the noise is made only where the latch integrates, from trrandom values redrawn once a period and
switched in by one pulse source for each 40 ps knot: 0.1 s a decision.

## latch_noise bench: knots with a zero-length top gave a wrong noise or slowed the run threefold
Cause: triangular knots need a pulse with no top. ngspice took a zero width as its default, the whole
run, so the first try gave a far larger noise, and a 0.1 ps top put a second breakpoint just after each
knot, from which the step had to grow back from a few femtoseconds.
Fix: trapezoids that rise, stay and fall over ts each, whose corners all fall on the same 40 ps grid.

## latch_noise bench: two sources breaking at the same instant stopped the run
Cause: the trrandom redraw and a level move at the same time in reset stopped a run on its least time step.
Fix: the redraw is at 0.1 of the period and the level moves at 0.2.

## latch_noise bench: balanced decisions that never resolved
Cause: without a cap on the time step, 1 to 3 decisions in 500 near the trip stayed balanced until the
reset, both outputs at 0.41 V and 5 to 44 uV apart, and an input of exactly 0 without noise did the same
for 3.75 ns. Close to balance ngspice took steps far longer than the regeneration's time constant, with
which the gear integration likely damps the growing mode. The same cap also ended a stop on the least time step at an
input common mode of 0.227 V.
Fix: the decisions' transient is capped at 0.2 ns a step. Every decision then resolves, the exactly
balanced one to the side of the SR latch's own small asymmetry, and the run takes no longer.

## sar_preamp: trim unit still rising at the trim search
Cause: the first replica ran at Ib/10 into an Mpd2 of 6 fingers, so a unit was a third of the
difference (75 nA at tt). The gate line (250 kohm and 150 fF ahead of 2.9 pF, with Mpd2's
0.76 Mohm) had its pole near 60 kHz (2.6 us). The controller searches the trim word about
3.3 us after the supplies, while the unit current was still rising. At ss_cold, seed 1 found code
56 and read a residual of +1.99 mV, where +-1 mV is the limit.
Fix: the replica at 2 Ib, Mpd2 at 120 fingers (about 1:1) and 20 kohm in the gate line. The same
seed now finds code 34 with -0.11 mV.

## sar_preamp: trimmed offset moves with temperature at ss_cold
Trimmed at -40 C and read at 85 C, or the other way round, seeds 15 and 9 of the trim_temp bench at ss_cold read
+1.54 and -1.23 mV against +-1 mV (20 seeds, schematic, 2026-12-25).

Cause: the bit-5 steering switches (0.3u/0.13u NMOS), not the input pair. At ss, 1.08 V, -40 C a switch's gate
is only 0.65 V above its source (sn or sp, 0.43 V behind the cascodes), so it runs in weak inversion with the
0.73 uA of bit 5. In the nominal circuit it drops 0.15 V at code 32 and 0.35 V at codes 16 and 48, which leaves
Mu5 with 0.29 V across it. The switch's dVt sigma is 20 mV, so on some seeds Mu5 leaves saturation when cold.
On seed 15, Sn5 sits 20 mV high, Mu5's drain rises to 1.00 V and it carries 0.746 uA of its 0.817 uA at code 32.
That leaves d1n 71 nA short at -40 C (about 0.9 mV at the input) and nearly nothing short at 85 C. On seed 9,
Sp5 sits 32 mV high and does the same to d1p below code 32. The carry error of 0.070 step at ss_cold (0.008 at
tt) is the same loss in the nominal circuit.

We found it by setting groups of devices back to nominal in each seed's trim_temp deck (ngspice `alter` on
delvto, factuo, l and w, and on the resistors' nsmm values) and reading the clocked trip at a fixed code at both
temperatures. The table gives the trip's change from -40 C to 85 C (ss, 1.08 V, hand runs of the bench's
netlists, schematic, 2026-12-25):

| devices set to nominal | seed 15, code 32 | seed 9, code 31 |
|---|---|---|
| none | +1.13 mV | -1.09 mV |
| input pair | +1.13 mV | -0.77 mV |
| latch | +0.88 mV | |
| trim replica, mirrors, units, switches and cascodes | +0.39 mV | -0.53 mV |
| steering switches and cascodes only | +0.39 mV | -0.53 mV |
| every device | -0.02 mV | -0.05 mV |

The pair's own share is seed 9's 0.33 mV, where its two devices differ by 5.2 nm in length.

Fix: each switch sized to its bit's current
(bits 3, 4 and 5 at 0.6u, 1.2u and 2.4u, the others as they are). The bit-5 switch then drops 4 mV at ss_cold
and Mu5 keeps its whole current at every code. With that change the trim_temp bench read -0.63 to +0.49 mV at
ss_cold (worst seeds 9, 7 and 18), -0.74 to +0.52 mV at tt and -0.71 to +0.87 mV at ff_hot (worst seed 9 at
both), 20 seeds a corner, schematic, 2026-12-25. The preamp bench met every row at tt, ss_cold and ff_hot, with
a carry error of 0.005 step and a step of 0.587 mV at ss_cold, and the same input capacitance and noise.
With the preamp's current later moved into its first stage (the noise notes below), the units carry 1.47 times
their current and the row read -0.62 to +0.59 mV at ss_cold (`signoff sim signoff/hibiscus.toml trim_temp
--corner ss_cold`, 20 seeds, schematic, 2026-12-25).

## sar_preamp: trim over temperature, attempt 2: a longer input pair
Tried: the input pair at 3u/0.6u, the same 1.8 um2 as before (so the same dVt) at 1.5 times the length, against
the 2 nm length term. A single device in a hand DC deck (ss, 4.2 uA, -40 and 85 C) puts the pair's drift from
its length, width and mobility terms at 0.139 mV of sigma, against 0.160 mV for 4.5u/0.4u (an estimate).
Result at ss_cold (trim_temp bench, 20 seeds, schematic, 2026-12-25): seed 15 read +2.52 mV and seeds 6 and 8
-0.65 and -0.62 mV, so one seed lies outside +-1 mV (sigma 0.66 mV against 0.54 mV). Seed 9 read -0.38 mV only
because its code at -40 C moved from 30 to 32, which puts bit 5 on its stronger switch. Seed 15 got worse
because the pair's gm fell by about a quarter, so the same lost switch current is a larger input offset.
Side effects at tt (preamp bench, schematic): gain 16.8, noise 241.6 uV, input capacitance change 4.05 fF, and
a step of 0.843 mV, over its 0.8 mV limit, because the replica no longer runs at the pair's current density.
At ss_cold the tail headroom fell to 0.135 V against 0.15 V.
Not kept: the row got worse, and the tail headroom and the step miss their limits.

## sar_preamp: trim over temperature, attempt 3: the input pair deeper in weak inversion
Tried: the input pair at 9u/0.4u, twice as wide at the same current, with the replica widened to 18u/1.6u so
that it still runs at the pair's current density. Id/gm at ss falls from 54 to 43 mV at -40 C and from 71 to
58 mV at 85 C, and the estimate above gives 0.137 mV of drift sigma.
Result at ss_cold (trim_temp bench, 20 seeds, schematic, 2026-12-25): seeds 9 and 15 read -3.09 and +3.05 mV
and seed 10 +2.05 mV, five seeds outside +-1 mV (sigma 1.23 mV). The step keeps its value, so each unit
carries about a quarter more current, and the bit-5 switches lose more of it when cold.
Side effects at tt (preamp bench, schematic): input capacitance change 9.28 fF against 5 fF, gain 26.6, noise
158 uV, step 0.620 mV, power 67.4 uW.
Not kept: the row and the input capacitance change both miss.
We did not build the other option, a trim step that follows the pair's Id/gm. The found code mostly cancels
dVt (2.3 mV sigma, against about 0.3 mV for the current factor), so a step that grows 1.3 times from -40 to
85 C would move the residual by about 0.3 of the untrimmed offset, some 0.8 mV of sigma.

## sar_eqpulse: wrong decision after a DAC step at ss, 1.32 V, -40 C
Cause: at the crossing of the slow process with the highest supply, cold, the pulse ended 12.4 ns after the
edge (1.87 times the drivers' 3 mV point, as elsewhere), but the preamplifier, with its highest gain and slowest
poles there, still leaned 0.26 mV toward the last decision, and the decision 0.156 mV on the adverse side came
out wrong (`make crossings`, schematic, 2026-12-25). The supply shortens the ramp and the drivers' move together,
while the preamplifier's recovery does not follow it.
Fix: the ramp's MIM from a 6.2u to a 7u square (77 fF): the pulse ends at about 2.3 times the 3 mV point, the
check is right at every crossing (bias 0.105 mV at that corner), and the case is kept as a row.

## startup bench: "timestep too small" during the supply ramp with the new preamp
Cause: with the first-stage sinks and the trim replica added to sar_preamp, one of two mismatch seeds of the
start-up deck at ss_cold stopped on its least time step 85 ns into the 100 ns supply ramp (`signoff sim
signoff/hibiscus.toml startup --corner ss_cold --samples 2`, schematic, 2026-12-25).
Fix: a 2 ns step cap on the deck's transient, as the whole-ADC decks have; both seeds then ran, in about the same
time as before.

## latch_noise bench: the latch's decision noise read 0.58 of its value
Cause: the gate sources' values came from `trrandom(1 ...)`, which in ngspice draws uniformly from -1 to 1
(variance 1/3), not a unit Gaussian (type 2). The injected density was a third of the one sized from the latch's
drain noise, so every S-curve sigma of the latch read 1/sqrt(3) of its value. It showed when the noise check's
S-curve of the whole comparator, built with the same sources, read 124 +- 12 uV against 218 uV from the equation
at tt (`signoff sim signoff/hibiscus.toml noise_check --corner tt`, schematic, 2026-12-25); a lone trrandom source
of type 1 and unit width gave a mean square of 0.332.
Fix: type 2 in benches/latch_noise.sp and benches/noise_check.sp. The check then read 210 +- 22 uV against 224 uV,
and the latch's sigma at its own input rose by about 1.7 times (doc/sar_latch.md).

## Decision deck: the latch's kick read into the noise on a slow clock edge
Cause: with a delay element whose clkd rises slowly (an RC into a detector, tried on a copy of the netlist), the
latch's own inverter switched below mid-rail and the latch kicked back onto the preamplifier's outputs about 0.1 ns
before clkd crossed vdd/2. At reltol 1e-3 one time step of 0.23 ns spanned that kick, so g(t_d) read 20.3 for 22.3
and the last interval of the integral of h^2 tripled it: the noise at tt read 342 uV for 210 uV.
Fix: g and h are read 0.3 ns before the latch's clock crosses vdd/2, in the decision deck, the preamp bench and the
model's step response.

## sar_comparator: noise at the latch's edge over 250 uV at ff_hot
Cause: read at the latch's edge with the real equaliser, the comparator's noise is 226 / 242 / 269 uV at ss_cold /
tt / ff_hot and 313 uV at ff, 1.08 V, 85 C (preamp bench, schematic, 2026-12-25, sar_clkdelay still two inverters).
At ff_hot the preamplifier has settled to within 10 %, and its settled white noise (223 uV), its flicker over
244 Hz to 7 MHz (84 uV) and the latch's decision noise over the gain (76 uV, about 1.7 times the earlier figure
once its sources were made Gaussian) already come to 250 uV. A later latch's edge lowers the figure where the
preamplifier has not settled (ss_cold, the cold crossings, the low supply), not at ff_hot.
With the latch on its delayed clock the row read 250.6 uV at ff_hot and 272.3 uV at ff, 1.08 V, 85 C (preamp
bench, schematic, 2026-12-25).
Fix: the first stage's gm within the preamplifier's 70 uW, and more second-stage gain (attempts 1 and 3 below):
215 uV at ff_hot and 231 uV at ff, 1.08 V, 85 C.

## sar_preamp: noise at the latch's edge, attempt 1: 6 Ib into the first stage
Tried: the first tail from 4 to 6 Ib and the second from 8 to 6 Ib. The input pair was redrawn from 4.5u/0.4u to
5.4u/0.33u (the same 1.8 um2), so that at 3 Ib a side it runs at its old current density and Vsg. The
first-stage sinks went to 1.8 Ib (12 fingers) and their resistors to 126 squares, the second-stage sinks to
1.8 Ib (9 fingers, with 3 bias fingers instead of 5) and their resistors to 146 um. The replica divider went from
vref/26 to vref/18 and the replica devices to 10u/1.5u, so that the step holds with the pair's 1.46 times larger gm.
Result (preamp bench, schematic, 2026-12-25): noise 151 / 186 / 224 uV at ss_cold / tt / ff_hot, and 242, 211, 226
and 219 uV at ff, 1.08 V, 85 C, ff, wcs, 1.32 V, 85 C, sf, 85 C and fs, 85 C. The old circuit with the same
delayed clock read 251 uV at ff_hot and 272 uV at ff, 1.08 V, 85 C, and about 256 and 248 uV at sf, 85 C and
fs, 85 C. Power 68.3 uW at tt. Every preamp row met at tt, ss_cold, ff_hot and
those four crossings, and every comparator row at tt and ss_cold.
Side effects: the gain spread over common mode from 8.2 to 8.5 % at ff_hot (9.5 % at ff, wcs, 1.32 V, 85 C,
against 10 %), the input capacitance change unchanged (4.80 fF at ff, 1.08 V, 85 C), the trim units carry 1.47
times their old current (bit-5 switch drop about 6 mV at ss_cold), the untrimmed sigma 2.41 mV against 2.39, the
trimmed offset's shift over common mode at the end codes 0.63 mV against 0.59 mV at ff_hot (preamp bench figure
trim_cm_shift_mv).
A first pass with 130 squares on the first-stage resistors put their common mode 4 to 6 mV above the old level.
It met every row as well (ff_hot 222 uV, ff, 1.08 V, 85 C 240 uV), and 126 squares restored the old level.
Kept, with the second stage of attempt 3 on top.

## sar_clkdelay: the latch's reset a separate event in every period
Cause: clkd first came from a kit inverter behind the detector, so it fell only once the detector's PMOS had
recharged x, 0.75 ns after clk. The latch's reset then needed time points of its own, apart from the clock edge's.
In the comparator bench's pattern run at tt the delay element added 12 % of Newton iterations on top of the 14 %
that a delayed clock from an ideal source adds (`ngspice -b` on copies of the deck that `signoff sim` wrote,
schematic, 2026-12-25).
Fix: clkd from a kit NOR of x and ckb, so it falls 0.06 to 0.14 ns after clk. The delay element now adds 4 % over
the ideal source. A feedback NMOS from x to vss on clkd, tried for a sharper rising edge, added iterations and
was left out.

## sar_clkdelay: 5.8 ns of settling before the read at ss_cold
Cause: with 1.7u of gate Td was 24.5 ns at ss_cold, and the latch took 1.85 ns from clkd there, more than the
1.69 ns it took from the undelayed clock, because clkd rises over about 1 ns (the detector's output falls over
about 4 ns into the NOR). At 55 % low the decision settled only 5.8 ns before the falling edge (comparator bench,
ss_cold, `--at duty=0.55`, schematic, 2026-12-25), leaving under 1 ns for extraction and mismatch.
Fix: XMc at 1.6u: Td 23.7 ns and 6.6 ns of settling. At ff, 1.08 V, 85 C Td fell from 19.9 to 19.3 ns, which
changes the preamplifier's noise there by about 0.1 %.

## sar_clkdelay: transient stopped at clkd's rising edge
Cause: with x on the NOR's inner PMOS, the comparator bench at sf, -40 C with a 55 % low phase stopped with
"timestep too small" just as clkd began to rise (the cm 0 search, `signoff sim benches/crossings.toml`,
schematic, 2026-12-25). Of 25 copies of that search started from slightly different points, 4 stopped the same
way, each right after ngspice had taken a 1 ns step across the start of x's fall. On one such case a longer
transient iteration limit did not help, while the trapezoidal method or first-order gear did. An inverter in
place of the NOR (0 of 25) or a MIM in place of XMc (0 of 25) also ran through, as did the placeholder of two
inverters (0 of 10).
Fix: x on the NOR's outer PMOS and ckb on the inner one: 0 of 35 stopped, with Td within 0.05 ns of before.

## Comparator bench: the memory bias row not read with the delayed decision
Cause: with the decision about 20 ns later the preamplifier had recovered from the DAC step to within a few uV,
and memory_bias_mv read -0.00098 mV at tt. signoff took the value for a lost unit prefix, and a negative value
against a lone maximum fails as well.
Fix: memory_bias_mv is listed as printed as it is, and the stretch row holds it within +-0.1 mV.

## Whole-ADC decks: "timestep too small" as the latch clock's detector switched
Cause: with sar_clkdelay in the comparator, 2 of 20 start-up runs at ss_cold and the ripple deck at tt stopped on
ngspice's least time step about 20 ns after a rising clock edge (`signoff sim signoff/hibiscus.toml startup --corner
ss_cold`, schematic, 2026-12-25). A copy of the ripple deck that saved the delay element's nodes showed the stop as
the detector's output fell through 0.86 V, after a run of 2 ns steps on the slow ramp. A buffer after the NOR, for a
sharp edge at the latch, did not help (5 of 20 seeds stopped), and neither did a 1e12 ohm shunt on every node.
Fix: the decks that hold the comparator cap their steps at 0.5 ns. The five failing seeds and the ripple deck then
ran, the start-up runs in about 5 % more time. The buffer stays, since the latch is better clocked by a sharp edge.
A clean-clone CI run then stopped one start-up run at tt (seed 3) the same way, so the whole-ADC decks (startup,
dc, ripple, reset) cap their steps at 0.2 ns. That seed ran with the same trim word as before, in about 1.3 times
the time of a 0.5 ns run.
The 0.2 ns cap cost 1.43 times the Newton iterations of a 2 ns cap (169,238 against 118,299 in the nominal start-up
run at tt, `ngspice -b` with `rusage` on copies of the run's deck, 2026-12-26), and the whole-ADC decks took 239 of
CI's 365 CPU minutes. Of 21 start-up runs at ss_cold on 2 ns steps, 3 stopped (seeds 8, 9 and 19); six of the seven
stops seen were 22.5 to 24 ns after a rising edge, where the latch regenerates on its delayed clock, and the other
just after a falling edge. Tried on those 21 runs: a PMOS from the ramp's switch to r gated by x, so that the
detector snaps (4 stopped), and a MIM in place of the gate capacitance (1 stopped in the first 5). On seed 8 alone a
5 fF capacitor on x, an inverter for the NOR, shorter detector devices or reltol 3e-4 each ran through (1.3 times
the iterations at 3e-4), and first-order gear took 3.2 times the iterations. The trapezoidal method took 0.77 times
the iterations but stopped 3 of 15 runs at tt, and moved the searched trips by up to 0.09 mV from gear's.
Fix: the whole-ADC decks cap their steps at 0.5 ns and run through model/bench.py, which runs a deck once more with
a 0.2 ns cap when its transient stops on the least time step, as the model's block decks already did. A 0.5 ns run
takes 0.75 times the iterations of a 0.2 ns one. Against the 0.2 ns runs of the CI run of commit b89623c, the 21
start-up runs at ss_cold (none stopped) found the same trim words, residual offsets within 0.3 uV and offset
changes over common mode within 2 uV but one at 31 uV (two of the search's 16 uV steps); dc and ripple at tt and
reset at ss_cold gave the same codes and figures (`signoff sim`, schematic, 2026-12-26), in 0.76 to 0.80 of the time.
In the clean-clone CI run of commit ddaf07a the whole-ADC decks took 129 of CI's 212.1 CPU minutes, and one start-up
run of 63 (tt, sample 3) was run again at 0.2 ns. CI stays over its 180 minutes (`signoff/pending`, cpu_budget).

## sar_latch: noise at the latch's edge, attempt 2: a wider latch input pair
Tried: on top of attempt 1, the latch's M1 and M2 at 12u/0.5u (4 fingers) instead of 6u/0.5u, to lower the
latch's noise at its own input, the largest share (17 %) at ff, 1.08 V, 85 C.
Result at ff, 1.08 V, 85 C (preamp bench, schematic, 2026-12-25): the latch's sigma 1785 uV against 1492 uV, so
the noise at the latch's edge read 246 uV against 242 uV. The sizing run gave M1 a lower gm0 (225 against
268 uS) and a higher gamma (3.4 against 3.1), so its gate density rose from 15.1 to 17.2 nV/rtHz while the
integration phase grew only from 325 to 366 ps. The two sigmas are 1.3 standard errors apart (120 decisions),
but nothing points to a gain. The larger gate also loads the preamplifier's outputs, which took its white part
from 204 to 198 uV.
Not kept.

## sar_preamp: noise at the latch's edge, attempt 3: more second-stage gain
Tried: on top of attempt 1, the second-stage sinks at 2 Ib (10 fingers, 2/3 of the side current) instead of
1.8 Ib, and their resistors at 176 um instead of 146 um, at the same current. A2 rises by about 12 %, and the
latch's share, which the whole gain divides, falls with it.
Result (preamp bench, schematic, 2026-12-25): noise 146 / 180 / 215 uV at ss_cold / tt / ff_hot, and 231, 225,
218 and 211 uV at ff, 1.08 V, 85 C, ff, wcs, 1.32 V, 85 C, sf, 85 C and fs, 85 C (latch's share 90 against
101 uV at the first). Power unchanged (68.3 uW at tt). Every preamp row met at those corners and crossings, and
every comparator row at tt and ss_cold.
Side effects: the output common mode 0.212 V at ff, 1.08 V, 85 C (0.214 V before), the output pole lower with
the larger resistor (not measured; the gain at the latch's edge is 0.97 of DC at ss_cold against 0.98). At ff,
wcs, 1.32 V, 85 C the case of code 0 reads the latch's kick within the last 0.5 ns before the read (225 against
216 uV at code 32), which the 146 um load did not show (209 uV).
Kept.

## Decision deck: 'timestep too small' near the clock edges, and no retry
Cause: the decision deck's transient stopped on 'timestep too small' at fs, 85 C (5.8 ns, in the clock buffer),
at tt, 85 C (28.1 ns, the first clkd edge) and, with a first-stage load of 130 squares, at ss_cold (28.9 ns).
The circuit before the first stage took 6 Ib stopped so at ff, 1.08 V, -40 C (preamp bench, schematic,
2026-12-25). The preamp command bench reruns a stopped transient with a 0.2 ns step cap, but its pattern takes
only a start time of 0, and the decision deck's line (`tran 0.1n $tstop $tstart 0.5n`) starts at $tstart, so the
whole bench failed. It happened again at ff_hot with the second stage of attempt 3. With the cap each of
these runs of the new circuit completed: the ss_cold deck by hand, and the benches at tt, 85 C, fs, 85 C and
ff_hot with the pattern widened in a copy of the bench. The ff_hot figures in doc/sar_comparator.md come from
such a rerun.
Fix: the rerun's pattern in model/bench.py takes any start time (capped_deck, with a test of a transient that starts
at 5 ns in tests/test_model_bench.py). At ss, 1.32 V, -40 C the decision deck then stopped on its own 0.2 ns cap, 29.9
ns in, with ngspice naming node vref (`make crossings`, schematic, 2026-12-26), and the rerun had nothing to tighten.
Copies of that run's deck with 0.1 ns and 0.05 ns caps ran through (least gain at the latch's edge 36.23 in both),
so the rerun now halves a cap that is already 0.2 ns or less (tighter_cap, with its tests).
