# psdiv: clock mux and pulse-swallow divider

Ports, in order: `iclk tap sel_tap s0 s1 rst fb vdd vss`. Schematic `xschem/psdiv.sch`, symbol
`xschem/psdiv.sym`, bench `benches/psdiv.sp`.

`fb` rises once per 8 + S cycles of the selected clock, S = 2·s1 + s0 ∈ {0, 1, 2} (s1 = s0 = 1 is
not a legal code). This is the N·P + S divider of "A Design of RF-Based Programmable Frequency
Divider for IEEE 802.11a Wireless Access", section V, with N = 2 and P = 4.

## Topology

- **Mux.** NAND–NAND: `ck = (tap · sel_tap) + (iclk · ¬sel_tap)`, then two inverters (fan-out 4)
  to the prescaler's two flip-flops. `iclk` sees one NAND input (W = 0.84 n + 0.84 p).
- **2/3 prescaler.** Two flip-flops A and B on `ck`: A⁺ = ¬(A + B·mc) (one AOI21), B⁺ = A. It
  divides by 2 with mc = 0 and by 3 with mc = 1; mc is sampled two `ck` cycles after A's rising
  edge, so the counter has two full input periods (5 ns at 400 MHz) to settle it.
- **Program counter, P = 4.** A 2-bit Johnson counter (c1 c0: 00 → 01 → 11 → 10) clocked by A's
  rising edge; no decoding glitches, one flip-flop changes per step.
- **Swallow.** The swallow counter is folded into the program counter as a comparison:
  mc = c1 · (s1 + s0·c0) makes the prescaler divide by 3 in state 11 when S ≥ 1 and in state 10
  when S = 2, so a cycle of four prescaler periods holds S periods of 3 and 4 − S of 2:
  3S + 2(4 − S) = 8 + S. Putting the swallowed periods in states 11 and 10, after fb's edge, makes
  the first edge after reset independent of S.
- **fb** = c1 through two inverters (1.26/2.52 µm last stage) into the pfd's 20 fF: a clean single
  edge per period from one flip-flop output, high for two of the four prescaler periods (duty
  4/8 at S = 0, 5/9 at S = 1, 6/10 at S = 2).
- **Flip-flops.** Static master–slave, transmission-gate, with asynchronous reset (NAND with rb in
  the master, NOR with r in the slave, so a reset flop holds 0 in both latches and cannot leak a 1
  out when reset falls with the clock high). Static rather than TSPC, a deliberate choice: the
  divider must hold its state with the clock stopped and through a long reset at 125 °C, and a
  static flip-flop at ss still has about six gate delays per half cycle at 400 MHz. The
  architecture's table says "TSPC 2/3 prescaler": the brief allowed either; the lead may want the
  table to say "static".

## Reset and the first edge

rst = 1 clears all four flip-flops (fb low). The first fb rising edge comes from the **3rd rising
edge of the selected clock after rst falls**, for every S: edge 1 sets A (counter 00 → 01), the
prescaler then runs one period of 2 (mc = 0 in state 01), and edge 3 sets A again (01 → 11, fb
rises). fb follows that edge by fb_delay_ns (A's and c1's clock-to-output and the buffer). After
that the period is 8 + S. The logic counts from the first clock edge that meets rst's release;
rst is not resynchronised inside psdiv, so releasing rst within a gate delay of a clock edge leaves
one cycle of uncertainty, which the logic must avoid (release rst on a ref edge while the
selected clock is phase-locked, or accept ±1 cycle in the alignment).

## Figures

Run: `python3 build/work/digital/runb.py psdiv <corner> psdiv` (a scratch runner that feeds
`benches/psdiv.sp` to `model/spice.py`'s `Sim` with the corner's header and the exported
`build/netlist/psdiv.spice`; `{vdd}` replaced by the corner's supply). The deck is a signoff deck
bench and will give the same lines under `signoff sim signoff/foyl.toml psdiv --corner <c>` once
its `[[bench]]` entry is added. iclk 400 MHz, tap 350 MHz, 20 fF on fb.

| figure | tt (1.8 V, 27 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) |
|---|---|---|---|
| ratio_s0 / s1 / s2 (iclk) | 8 / 9 / 10 | 8 / 9 / 10 | 8 / 9 / 10 |
| ratio_tap_s0 / s1 / s2 | 8 / 9 / 10 | 8 / 9 / 10 | 8 / 9 / 10 |
| first_fb_cycles | 3 | 3 | 3 |
| fb_delay_ns (3rd edge to fb) | 0.876 | 1.148 | 0.689 |
| iclk_cap_ff | 1.90 | 1.91 | 1.91 |
| psdiv_power_mw (S = 2, 400 MHz) | 0.113 | 0.106 | 0.122 |

The ratios print as exact integers: each is the mean of two fb periods over the selected clock's
period, so a wrong mux choice (tap runs at 350 MHz) or a double fb edge would show.

**Input capacitance of iclk**: 1.9 fF (charge drawn through iclk on one rising edge over vdd, all
corners). The Q converter's dummy in `netlist/foyl_analog.spice` is 3 fF (Cqdum), 1.1 fF more than
psdiv's measured load; the I converter also drives the I obuf, which the Q converter's obuf matches.

## Not done

- No mismatch run, no run of psdiv inside the loop deck (the loop bench is the lead's).
- Jitter of fb was not simulated (budget pfd + psdiv 2 ps; fb is retimed by no flip-flop on the
  input clock, so it carries two flip-flop delays of supply sensitivity).
