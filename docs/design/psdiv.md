# psdiv: clock mux and pulse-swallow divider

Ports, in order: `iclk tap sel_tap s0 s1 rst fb vdd vss`. Schematic `xschem/psdiv.sch`, symbol
`xschem/psdiv.sym`, bench `benches/psdiv.sp`, behavioural view `behav/psdiv.spice`.

`fb` rises once per 8 + S cycles of the selected clock, S = 2·s1 + s0 ∈ {0, 1, 2} (s1 = s0 = 1 is
not a legal code). This is the N·P + S divider of "A Design of RF-Based Programmable Frequency
Divider for IEEE 802.11a Wireless Access", section V, with N = 2 and P = 4: the prescaler divides
by N + 1 for S of the program counter's P periods and by N for the rest, (N + 1)·S + N·(P − S).

## Topology

- **Mux.** NAND–NAND: `ck = (tap · sel_tap) + (iclk · ¬sel_tap)`, then two inverters (fan-out 4)
  to the prescaler's eight clocked gates. `iclk` sees one NAND input (W = 0.84 n + 0.84 p).
- **TSPC 2/3 prescaler.** Two true-single-phase-clock flip-flops A and B on `ck`, each the
  nine-transistor form (stage 1 a p-latch transparent while `ck` is low, stage 2 a precharged
  n-stage, stage 3 a clocked inverter), whose output is stage 1's node sampled on the rising
  edge. The prescaler's logic sits in stage 1 of A:
  A⁺ = ¬(A + B·mc), B⁺ = A. With mc = 0 A toggles (÷2); with mc = 1 the state runs
  00 → 10 → 01 → 00 (÷3). B takes A through one inverter (`qab`), since its stage 1 inverts.
  Stage 1 of A is four PMOS in series (reset, A, mc ∥ B, clock), 1.26 µm each; the n-side is A in
  parallel with the series pair mc·B.
- **No output glitch.** The nine-transistor TSPC glitches low on its output when it holds a 1
  across a rising edge (stage 3 starts to pull down before stage 2 has discharged). Neither A nor B
  ever holds a 1 across an edge in this state machine (A = 1 always goes to 0; B copies A), so
  neither output, and in particular A's rising edge that clocks the counter, can glitch.
- **Reset.** Four devices in each flip-flop make the reset static, independent of the clock:
  rst opens stage 1's pull-up and holds its node low, rb holds stage 2's node high, and an NMOS
  clears the output. With stage 1 held at the reset value, a release of rst while `ck` is high
  does not count that half cycle: the output stays 0 until the next rising edge (the bench
  releases rst with `iclk` high). With the clock stopped the reset still holds A = B = 0 (by
  construction: stage 2 is held high, so stage 3's PMOS is off against the clearing NMOS; not
  simulated).
- **Program counter, P = 4.** A 2-bit Johnson counter (c1 c0: 00 → 01 → 11 → 10) of static
  master–slave flip-flops with asynchronous reset, clocked by A's rising edge; one bit changes a
  step, so its decode has no glitch.
- **Swallow.** mc = c1 · (s1 + s0·c0): the prescaler divides by 3 in state 11 when S ≥ 1 and in
  state 10 when S = 2, so a cycle of four prescaler periods holds S periods of 3 and 4 − S of 2:
  3S + 2(4 − S) = 8 + S. This is the swallow counter folded into the program counter: with S ≤ 2
  < P, a separate swallow counter would count the same prescaler periods from the same edge, a
  second copy of the program counter. Its role, ending the N + 1 periods after S of them, is the
  comparison. mc is sampled by A two `ck` edges after A's rising edge (at the edge after, A = 1
  forces A⁺ = 0 whatever mc is), so the counter and the decode have two input periods to settle
  and a glitch of mc in between is harmless.
- **fb** = c1 through two inverters (1.26/2.52 µm last stage) into its 100 µm route, the pfd's fb
  input and the logic's clock-tree root: one edge per period from one flip-flop output, high for
  two of the four prescaler periods.
- **Dynamic nodes.** Stage 1 and 2 of each TSPC hold their charge for at most half a clock period
  while running. A TSPC loses its state if the clock stops for long with rst low; the divider's
  state matters only from a release of rst, which the sequencer makes before every count and
  before closing the loop (architecture, start-up steps 2–5), so no state has to survive a
  stopped clock.

Why TSPC: the specification names a TSPC 2/3 prescaler. Against the first cut's static
master–slave flip-flops (round 1 of this block), `ck` drives eight gates directly where each
static flip-flop had a local two-inverter clock buffer switching eight transmission-gate devices;
there is one clock phase (no skew between ck and a local complement), and a shorter
clock-to-output: at tt fb_delay_ns fell from 0.876 ns (the static
design under `signoff sim signoff/foyl.toml psdiv --corner tt`, commit 80d3723) to 0.744 ns, and
power from 0.113 mW (the first version of this note, scratch runner) to 0.098 mW (figures below).

## Reset and the first edge

rst = 1 clears A, B, c0 and c1 (fb low). The first fb rising edge comes from the **3rd rising
edge of the selected clock after rst falls**, for every S: edge 1 sets A (counter 00 → 01), the
prescaler then runs one period of 2 (mc = 0 in state 01), and edge 3 sets A again (01 → 11, fb
rises). fb follows that edge by fb_delay_ns. After that the period is 8 + S. Unchanged from the
first cut (row psdiv_first_fb = 3). The logic counts from the first clock edge after rst's
release; rst is not resynchronised inside psdiv, so a release within a gate delay of a rising
edge leaves one cycle of uncertainty, which the logic avoids by timing the release on the tap
(cal bench).

## Figures

Runs: `signoff sim signoff/foyl.toml psdiv --corner C` on `benches/psdiv.sp` and the TSPC
schematic of commit 7307c15 (06:15–06:50, the committed deck; the same figures as the first runs
of 05:32–05:40). iclk 400 MHz, tap 350 MHz, 20 fF on fb, rst released with iclk high, every input
from an ideal source (the deck before R43; the deck that drives them is under Drive and loads).

| figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) | row |
|---|---|---|---|---|
| ratio_s0 / s1 / s2 (iclk) | 8 / 9 / 10 | 8 / 9 / 10 | 8 / 9 / 10 | 8 + S ± 0.01 |
| ratio_tap_s0 / s1 / s2 | 8 / 9 / 10 | 8 / 9 / 10 | 8 / 9 / 10 | 8 + S ± 0.01 |
| first_fb_cycles | 3 | 3 | 3 | 3 |
| fb_delay_ns (3rd edge to fb) | 0.744 | 0.964 | 0.594 | — |
| iclk_cap_ff | 1.900 | 1.911 | 1.913 | — |
| psdiv_power_mw (S = 2, 400 MHz) | 0.098 | 0.092 | 0.106 | — |

The ratios were the mean of two fb periods over the selected clock's period (exact integers to
five digits), so a wrong mux choice (tap at 350 MHz) or a double fb edge would show. Since the
cost cut below they are one period, the 2nd fb edge to the 3rd (exact to four digits).

**Input capacitance of iclk**: 1.90–1.91 fF (charge drawn through iclk on one rising edge over the
supply, from the ideal 50 ps edge), unchanged by the TSPC since iclk sees only the mux's NAND input.
The Q converter's dummy `Cqdum` in `netlist/foyl_analog.spice` (2 fF) was set equal to it. From the
converter's own edge (R43, below) the same charge reads 2.24–2.29 fF, and the dummy follows it
(2.3 fF). The bench printed this figure only
outside signoff before (`{vdd}` inside `.control`, see docs/failures.md); it now reads the supply
from its node.

**Fault** `tests/faults/psdiv_swallow_decode.patch` (the swallow decode takes c1 where it should
take c0): on a clean copy of commit 7307c15's tree in `build/work/psdiv/faultcopy`, `patch -p1`,
`make netlists`, `signoff sim signoff/foyl.toml psdiv --corner tt`: ratio_s1 = 10.00 and
ratio_tap_s1 = 10.00, rows psdiv_ratio_s1 and psdiv_ratio_tap_s1 missed, the other five met;
the same at ss (`--corner ss` on the same copy).

**Faster clocks** (band search feeds the tap at the ring's half rate in whatever band it tries):
the bench's deck with iclk at 800 MHz (tt), 625 MHz (ss) and 909 MHz (ff) and the tap 10 % slower,
run outside signoff by the scratch runner `build/work/psdiv/hf.py` through `benches/spice.py`'s
`Sim` (so without signoff's `.spiceinit`): every ratio 8 / 9 / 10 on both clocks and the first
edge on the 3rd cycle at all three.

## Drive and loads (R43)

The bench drives each input through a copy of its driver in the part and loads fb with its
receivers (`benches/psdiv.sp`, the reasons for each size beside the devices):

- **iclk**: from an ideal 50 ps edge through the I converter's last two inverters on vdd
  (3 / 2.5 µm, then 4 / 2 µm, as `xschem/cml2cmos.sch`), into 20 fF of route (the 100 µm of
  `Cw_iclk`) and the I obuf's `in` (its five gates' input devices). **tap**: through the tap's last
  two inverters (0.42 / 0.84, then 1.0 / 2.0 µm, as `xschem/tap.sch`), into 20 fF of route and the
  logic's clock-tree root on tap_o (a sky130_fd_sc_hd__clkbuf_16's two stages, as the flow's
  netlist of CI run Q has it). Six dividers share each clock, so each driver and its loads are six
  in parallel (m = 6): each divider sees the edge its own driver gives.
- **rst, sel_tap, s0, s1**: through the logic's port buffer, a sky130_fd_sc_hd__clkdlybuf4s25_1
  (the flow's netlist of CI run Q), its four inverters hand-written with the kit's junction areas,
  n copies in parallel for n divider inputs. rst now falls at the dividers at 10.26–10.36 ns
  (ff to ss), 0.17–0.24 ns after iclk rises there, as the old ideal rst did (0.175 ns).
- **fb**: 20 fF of route (`Cw_fb` less the 1 fF it gave the pfd's gate), the pfd's fb input (its
  inverter whole; the flip-flops' and the miss slave's fb gates as gate capacitance, their drains
  on a rail) and the logic's clkbuf_16 root, in place of the lumped 20 fF. The pfd's whole cell on
  each of the six fb nets would have more than doubled the bench's devices.

Before: CI run Q (73a695f), the deck of 374be1a with ideal sources. After: `signoff sim
signoff/foyl.toml psdiv --corner C -j 1` on commit 500d899 (18:22–18:44 UTC, one run at a time,
runs `psdiv_C_500d899`), the same figures to the digit as the first runs of the deck
(18:00–18:12 UTC).

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| psdiv_ratio_s0 / s1 / s2 | 8 / 9.00001 / 10 | 8 / 9 / 10.0001 | 8 / 9.00003 / 10.0001 | 8 / 9.00005 / 10.0001 | 7.99999 / 8.99997 / 10 | 8 / 8.99994 / 10 |
| psdiv_ratio_tap_s0 / s1 / s2 | 8 / 9.00005 / 9.99995 | 7.99996 / 9.00002 / 9.99994 | 7.99999 / 9 / 10 | 8.00001 / 9.00003 / 10 | 8 / 9.00003 / 10.0001 | 8.00002 / 9 / 10.0001 |
| psdiv_first_fb | 3 | 3 | 3 | 3 | 3 | 3 |
| fb_delay_ns | 0.74442 | 0.80508 | 0.96358 | 1.0369 | 0.59425 | 0.64457 |
| iclk_cap_ff | 1.90031 | 2.2571 | 1.9113 | 2.2435 | 1.91289 | 2.2851 |
| psdiv_power_mw | 0.09854 | 0.10069 | 0.0918156 | 0.09373 | 0.106376 | 0.10883 |
| CPU (s), CI run Q | 95.2 | — | 89.09 | — | 90.6 | — |
| CPU (s), this machine | 73.93 | 111.97 | 78.75 | 98.62 | 74.8 | 94.13 |

Every row holds: the ratios move by at most 6e-5 (the rows allow 0.01) and the first edge stays on
the 3rd cycle. fb_delay_ns (the 2nd iclk edge after rst, at the divider's pin, to fb) grows by
0.05–0.07 ns: the converter's finite edge at the pin (on the obuf bench's like node 123 / 75 ps
rising / falling, 10–90 %, at tt, against 50 ps) and fb's real load. The
iclk input reads 0.33–0.37 fF more from the converter's edge, its Miller part; the power grows
2 % with fb's load. The CPU rows "before, this machine" are CI run Q's own `run.sp` run by ngspice
alone with signoff's start-up file, each just before the run after it; the machine's load moves a
run by up to 30 % (the same deck 10.5 and 13.8 s on two short probes), so only these pairs
compare. The drivers and loads add 103 transistors to the 744 of the six dividers (4646 circuit
equations against 4089, 7784 transient iterations against 7670 in a 25 ns probe); the CPU grows 27–51 %.
Keeping only the last inverter of the two static logic levels' buffers saved nothing measurable
(28.18 against 28.77 s on that probe), so the buffers stay whole.

## Bench cost

The run ends at 80 ns instead of 110 ns: the ratios are read from the 2nd to the 3rd fb edge
(the divider is periodic from its 2nd edge; the 3rd edge of S = 2 on the tap is near 73 ns) and
the power over one fb period of X2 (S = 2 on iclk: 10 cycles, 25 ns, 50–75 ns) instead of two.
The 10 ps step stays: a 20 ps step (tried, 80 ns) moved fb_delay_ns 0.74442 → 0.74756 ns and
iclk_cap_ff 1.900 → 1.877 fF at tt.

CPU time and figures (`/usr/bin/time` user seconds of one ngspice run of the deck with run H's
header and cells and signoff's start-up file, byte for byte the `run.sp` signoff writes; the
machine shared by four workers, so within about 15 %; "before" is run H's deck, whose figures
these runs reproduced to the digit):

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| CPU (s) | 107.8 | 85.2 | 110.2 | 68.3 |
| ratio_s0 / s1 / s2 | 8 / 9.00001 / 9.99997 | 8 / 9.00001 / 10 | 8 / 9.00001 / 9.99996 | 8 / 9.00003 / 10.0001 |
| ratio_tap_s0 / s1 / s2 | 8.00001 / 9 / 9.99997 | 8 / 9.00005 / 9.99995 | 7.99999 / 9 / 10 | 7.99999 / 9 / 10 |
| first_fb_cycles | 3 | 3 | 3 | 3 |
| fb_delay_ns | 0.74442 | 0.74442 | 0.96358 | 0.96358 |
| iclk_cap_ff | 1.90031 | 1.90031 | 1.9113 | 1.9113 |
| psdiv_power_mw | 0.0984638 | 0.09854 | 0.0917443 | 0.0918156 |

The ratios move by at most 1.4e-4 (one period's crossings instead of two; the rows allow 0.01),
the first edge, its delay and the iclk load not at all (the same waveform up to 80 ns), and the
power by 0.08 % (one steady period instead of two). ff (run H's costliest corner, 152 s) was not
rerun. `tests/test_psdiv_bench.py` runs the deck's `.control` block on ideal fb squares of 8, 9
and 10 clock periods, on a wrong divide (S = 1 dividing by 10) and on a first edge one cycle late.

## Not done

- No mismatch run (pending psdiv-mismatch). The TSPC psdiv runs inside the loop bench's decks, whose figures are the loop's (docs/design/model.md).
- Jitter of fb was not simulated (budget pfd + psdiv 2 ps).
- fb carries the pfd's fb input devices, not the whole pfd (whose flip-flop drains would add their
  Miller part); the bench was not rerun with the whole cell.
- The faster-clock runs and the fault above were on the deck with ideal sources; not rerun.
