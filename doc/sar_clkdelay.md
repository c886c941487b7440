# sar_clkdelay: the latch's delayed clock

The latch does not decide on the comparator clock itself but on clkd, a copy of it whose rising edge comes Td
later (21.0 ns at tt). The DAC moves on the falling edge and the equaliser holds both preamplifier stages for the
first 15 to 24 ns of the low phase (doc/sar_eqpulse.md), so without the delay the preamplifier would have only
11 to 21 ns between its release and the decision. That is one to two of its time constants, too little for its
gain and its noise to reach their settled values (see below). With Td the preamplifier has about 32 ns at the
slowest corner even with a 45 % low phase. clkd falls with clk, so the latch resets at once and the SR latch
holds the decision until the controller reads it at the falling edge.

| port | direction | function |
|---|---|---|
| clk | in | comparator clock (evaluate while high), through a kit inverter |
| clkd | out | the latch's clock: rises Td after clk, falls within 0.15 ns of it |
| vdd, vss | supply | 1.2 V, ground |

## Circuit

The clock enters through a kit inverter (ckb). While clk is high, the switch XMs feeds a 300 kohm rppd (XR) that
charges node r, whose capacitance is mostly the gate of the PMOS XMc. A detector made of two long devices (XMdn,
XMdp) pulls x low once r passes about half the supply, and a kit NOR of x and ckb gives clkd. When clk falls, ckb
rises: clkd falls through the NOR straight away, and XMr empties r within 0.3 ns, so every period starts from 0 V
whatever the duty. x then returns high during the low phase, well before the next rising edge.

| device | size | reason |
|---|---|---|
| XIc | sg13g2_inv_1 | the clock's input gate |
| XMs, ramp switch | PMOS 0.5u/0.13u | a few kohm in series with XR |
| XR | rppd 0.5u wide, 12 segments of 48u (300 kohm) | sets Td with XMc |
| XMr, ramp reset | NMOS 0.5u/0.13u | empties r at the falling edge |
| XMc | PMOS 1.6u/3u, source, drain and n-well on vdd (about 75 fF) | the ramp's capacitance (below) |
| XMdn, XMdp, detector | NMOS 0.3u/1u, PMOS 1u/1u | near 1 uA through both while r passes the threshold slowly |
| XIo | sg13g2_nor2_1 | the delayed clock, reset by ckb |
| XIb | sg13g2_buf_4 | drives the latch's clock input with a sharp edge |

### Why a gate capacitance

An RC varies less over the corners than a chain of gates, but in the kit both the rppd and the MIM go to their
wcs values at ss_cold and to bcs at ff_hot, 10 % each, so a MIM would give Td 21 % above nominal at ss_cold and
19 % below it at ff_hot (from the kit's corner parameters). The slow corner is where the read margin binds and the
fast ones are where the noise needs time, so that is the wrong way round twice. The thin oxide instead is 4 %
thicker at ss and 4 % thinner at ff, which takes back part of the resistor's spread. XMc is inverted while r is
below vdd - |Vtp|, so its capacitance holds over most of the ramp. At ss_cold, vdd - |Vtp| comes close to the
detector's threshold and the capacitance begins to fall there, which shortens Td a little where the read margin is
tightest.

The detector's devices are long so that the current through both stays near 1 uA while r creeps past the
threshold (a kit inverter in its place would draw tens of uA for about 20 ns each period). XMdp has about three
times XMdn's W/L, which puts the threshold a little above mid-rail, 0.58 V at tt and 0.55 V at ss_cold.

### Why the NOR

clkd first came from an inverter behind the detector, so it fell only once XMdp had recharged x, 0.75 ns after
clk. The latch's reset was then an event of its own in every period, apart from the clock edge's, and it cost
transient time points (doc/failures.md). Through the NOR with ckb, clkd falls 0.06 to 0.14 ns after clk. x drives
the NOR's outer PMOS. On the inner one, ngspice sometimes stopped on its least time step as clkd began to rise
(doc/failures.md). A kit buffer behind the NOR drives clkd, so the latch sees a sharp edge. The decks that hold
the comparator cap their time steps at 0.5 ns, and the whole-ADC decks at 0.2 ns, because on longer steps ngspice
sometimes stopped on its least time step as the detector switched (doc/failures.md).

## Choice of Td

Two limits bound Td, at every corner, supply and crossing, with the clock low for 45 to 55 % of the 71.4 ns period:
- the controller reads the SR latch at the falling edge, which comes 32.1 ns after the rising edge at 55 % low.
  The decision must have settled 5 ns before it, so Td + the latch's decision time must stay within 27.1 ns. The
  latch takes 1.85 ns from clkd at ss_cold, so Td must stay below about 25 ns there.
- the preamplifier needs enough time after the equaliser's release that its gain and noise at the decision are
  close to settled. At 45 % low the rising edge comes 32.1 ns after the falling one, and the decision Td later.

For a linear preamplifier reset by the equaliser, its white input noise reaches the decision multiplied in power by
F = (integral of h^2 up to the decision / g^2) / (the same settled), where h is its response after the release
and g its integral, the gain at that instant. For one pole F = coth(t / 2 tau). h and g were taken from one
noise-free transient of the comparator with the real equaliser at each corner (a study deck beside the comparator
bench, the clock held low after the falling edge, +-0.25 mV about the trip, schematic), at common mode 0.4 V and
0 V. At 45 % low, with the Td of the table below:

| at the decision, 45 % low | ss_cold | tt | ff_hot | ff, 1.08 V, 85 C | ss, 1.32 V, -40 C |
|---|---|---|---|---|---|
| equaliser ends after the falling edge | 23.9 ns | 18.4 ns | 15.0 ns | 19.7 ns | 15.4 ns |
| decision after the falling edge | 55.8 ns | 53.2 ns | 51.6 ns | 51.4 ns | 55.3 ns |
| time from the release to the decision | 32.0 ns | 34.7 ns | 36.7 ns | 31.8 ns | 39.9 ns |
| gain, of its settled value (common mode 0.4 V) | 0.948 | 0.975 | 0.988 | 0.978 | 0.977 |
| F (common mode 0.4 V, the larger) | 1.113 | 1.051 | 1.024 | 1.046 | 1.048 |

For comparison, with the latch on the undelayed edge at 45 % low F was 5.5 at ss_cold and 1.9 at tt and at
ff, 1.08 V, 85 C, and the gain at ss_cold 42 % of settled. The slow tail of the step response (about 10 ns at tt)
is why even 35 ns leave F at 1.05.

Applied to the preamplifier's settled noise (its flicker part, 54 uV at tt, left as it is) and with the latch's
share over g, the estimate at 45 % low is 161 uV at ss_cold, 199 uV at tt and 228 uV at ff_hot. At ff, 1.08 V,
85 C the preamplifier alone settles at 236 uV, and the same sum gives about 251 uV against 250 uV (249 uV at 50 %
low). That crossing read 246.5 uV fully settled in the crossings run of commit 4c74071 (2026-12-25, before the preamp's
rework), so no Td could bring it a useful margin.
Td there would have to be about 22 ns for F = 1.03, which puts ss_cold past the read limit, because the rppd spreads
by 10 % each way. The lever is the first stage's gm in sar_preamp. These are estimates from the equation above, not
the noise row.

So Td is set as long as the read margin at the slowest corner allows with about 1.5 ns to spare for extraction and
mismatch: 23.7 ns at ss_cold, which leaves 6.6 ns of settling before the read at 55 % low.

## Figures

From `signoff sim benches/crossings.toml clkdelay --corner CORNER`, schematic, 2026-12-25 (at 50 % low; Td moves by
under 0.02 ns between 45 % and 55 %). The latch's clock input and 5 fF of wire are the load, as in sar_comparator.

| corner | Td, rising | falling | power at 14 MHz |
|---|---|---|---|
| tt | 21.02 ns | 0.09 ns | 3.44 uW |
| ss_cold | 23.69 ns | 0.14 ns | 2.12 uW |
| ff_hot | 19.51 ns | 0.07 ns | 5.98 uW |
| ff, 1.08 V, 85 C | 19.29 ns | 0.09 ns | 3.19 uW |
| ss, 1.32 V, -40 C | 23.15 ns | 0.09 ns | 3.82 uW |
| ff, 1.32 V, -40 C | 18.63 ns | 0.06 ns | 5.48 uW |
| ss, bcs, 1.08 V, -40 C | 19.81 ns | 0.13 ns | 2.16 uW |
| ff, wcs, 1.32 V, 85 C | 23.55 ns | 0.07 ns | 6.21 uW |
| sf, 1.2 V, -40 C | 22.53 ns | 0.09 ns | 3.33 uW |
| sf, 1.2 V, 85 C | 23.11 ns | 0.09 ns | 3.70 uW |
| fs, 1.2 V, -40 C | 19.47 ns | 0.09 ns | 3.28 uW |
| fs, 1.2 V, 85 C | 19.98 ns | 0.09 ns | 3.59 uW |

Td spans 18.6 to 23.7 ns, 0.89 to 1.13 times its value at tt. The resistor's corner accounts for most of it (ss_cold
against ss with bcs passives, 1.20 times), the detector's threshold at the skewed corners for most of the rest (sf
against fs, 1.16 times), and temperature for under 3 %. Of the 3.44 uW at tt, about 2.0 uW charges r and about
1.4 uW goes to the detector and the NOR while r passes the threshold (from a copy with separate supplies). The rows
are clkdelay_rise (15 to 25 ns), clkdelay_fall (at most 1 ns) and clkdelay_power (at most 5 uW at tt, within the
25 uW of the interface and clock gates).

## Run time

The latch now decides about 20 ns after the clock edge, so its regeneration is an event of its own in every period
rather than part of the clock edge's. In the comparator bench's pattern run at tt that alone adds 14 % of Newton
iterations (a copy with clkd from an ideal delayed source), and the RC and detector add 4 % more. One whole run of
the comparator bench at tt took 63.3 s of CPU before and 81.0 s after (28 % more), measured one after the other
with `ngspice -b` on the decks that `signoff sim` wrote.

## Design failures

The design failures met while building this block are in `doc/failures.md`, with their causes and fixes.
