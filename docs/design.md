# Foyl design notes

First-cut design notes, one file a block in `docs/design/`; this page is their index and the
loop-level notes that join them. Every figure names the run that made it: a block bench under
`signoff sim signoff/foyl.toml BENCH --corner C`, a standalone run of a bench script, or a
scratch run (named as such). All figures here are on the schematic (no layout is drawn yet);
an extracted ring runs at 0.45–0.8 of its schematic frequency (kit notes), so the loop is
designed from measured gains and will be measured again once drawn.

| block | note | topology in one line |
|---|---|---|
| bias | [bias.md](design/bias.md) | weak-inversion beta multiplier with start-up, PMOS mirrors of 10 µA (20 µA for the converters), res_high_po divider for vmid |
| pfd | [pfd.md](design/pfd.md) | tristate PFD of two static flip-flops and a delayed reset AND; `late` on either pulse (R9); `miss` = an fb edge while dn is still set by the previous fb edge (R8, S1) |
| cp | [cp.md](design/cp.md) | current-steering pump, unity-gain buffer holding the dummy branch at vctrl, four currents by i1 i0, en, preset |
| lpf | [lpf.md](design/lpf.md) | R1 res_high_po 8 kΩ, C1 45.5 pF, C2 1.1 pF (cap_mim_m3_1) |
| reg | [reg.md](design/reg.md) | five-transistor OTA follower driving a PMOS pass device, Miller capacitor on the pass gate, 10.8 pF on vreg, bleeder (R5) |
| ring | [ring.md](design/ring.md) | two three-inverter lvt rings cross-coupled, eight bands of switched finger strength |
| tap | [tap.md](design/tap.md) | TSPC divide-by-two on vreg, level shifter to vdd, clocked comparators behind always-on preamps sampling ip against in and qp against qn, giving the Gray quadrant of I and Q (R10, R28; round 4) |
| ilfd | [ilfd.md](design/ilfd.md) | two CML stages (res_high_po loads of 1.34 kΩ, lvt input pairs W 72 L 0.45 and cross-coupled pairs W 48 L 0.45, no load MIM), cross-connected; each input-pair tail a bank of 15 µA mirror units (W 12 L 1) with the ring AC-coupled onto their gates through two lvt inverters a side on vreg and 7 µm MIMs; the 4-bit trim switches units of that bank (R14, R26, R34, R35; round 5) |
| cml2cmos | [cml2cmos.md](design/cml2cmos.md) | a resistively loaded lvt NMOS pair (equal input admittance, R27) ahead of the complementary self-biased slicer and a swapped copy of it, with a duty-correction loop (out against its complement, RC-averaged, error amplifier, correction pair; R30) (round 5) |
| psdiv | [psdiv.md](design/psdiv.md) | NAND clock mux, TSPC 2/3 prescaler with static reset, P = 4 Johnson counter, swallow decode: N·P + S with N = 2, P = 4 |
| obuf | [obuf.md](design/obuf.md) | glitch-free two-source switch (each enable retimed on its own clock, break before make, released when its source is dead; R11) and the route driver |
| iq | [iq.md](design/iq.md) | the quadrature and duty bench with mismatch (30 seeds, one tap start a seed), the falling-edge quadrature, the trim sweep over every code, and the split by block (R26) |
| spur | [spur.md](design/spur.md) | the reference-spur bench: pfd, cp, lpf on transistors, the regulator-and-ring gain measured in the run |
| model | [model.md](design/model.md) | the loop model (loop.py, noise.py, startup.py) and the `model` bench |
| logic | [logic.md](design/logic.md) | the SystemVerilog logic, its cocotb cal bench and the reset test |
| behav | [behav.md](design/behav.md) | the behavioural view of every leaf (`behav/`) and the behavioural loop |

## The loop on transistors

The `loop` bench (`benches/foyl.py loop`, also `make loop`) brings the loop up as the sequencer
will: band search at vctrl = vmid (3 counts + 1, `benches/measure.py`), the vctrl at which the ring
runs at exactly twice the target (what locking on the tap reaches), and the trim rule of
`model/trim.py` with the filter held there (R1), each trim test on the ring and divider alone
with a 100 ns settling and a 200 ns window (R25), a code matching only when the divider is locked
to the ring (`trim.lock_test`, S2). Then, from vctrl preset at the lock value, with the
reference on psdiv's first fb edge, four cycles in lock and a 1 ns phase step (R24):

- at tt 400 MHz (and in `make loop` anywhere) the whole transistor deck for 2.5 µs after the step:
  locked (R18: fb within 50 ps of ref in each of the last ten cycles, equal edge counts, the
  detector's reset pulse on both outputs in every cycle), power over the last 0.5 µs, quadrature
  and duty at the far ends of the routes, and step_err_pct against `model/loop.py`;
- elsewhere in CI the two runs (R19): the settling run for 2.5 µs with the ring, the divider and
  psdiv behavioural, fitted to the ring's transistor runs at this corner (`ring_fit`), and the
  tap, converters and buffers as their views, judged by R18's rule; and ten reference cycles of
  the whole transistor deck after the step, which must show ten fb edges for ten ref edges and a
  correction of the right sign, and over which the model is compared. `locked` is 1 only when
  all three hold.

Its figures, from the final CI run, are in the README. Scratch runs while building it (not
committed): `make loop` at tt 400 on 8239672 locked with band 5, code 9,
5.64 mW, 0.99° of quadrature error, step_err 31.6 % (the step then at the pump's enable) and drew
[the lock transient](plots/lock_transient_tt_400.png); the two runs at tt 320, ss 400 and ff 320
locked, 382–425 CPU-s for a settling run and about 17 CPU-minutes a point in all.

![lock transient, tt 400, make loop on 8239672](plots/lock_transient_tt_400.png)
