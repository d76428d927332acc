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
| pfd | [pfd.md](design/pfd.md) | tristate PFD of two static flip-flops and a delayed reset AND; `late` on either pulse (R9); `miss` = an fb edge while dn is still set by the previous fb edge (R8, issue 4 case 1) |
| cp | [cp.md](design/cp.md) | current-steering pump, unity-gain buffer holding the dummy branch at vctrl, four currents by i1 i0, en, preset |
| lpf | [lpf.md](design/lpf.md) | R1 res_high_po 8 kΩ, C1 45.5 pF, C2 1.1 pF (cap_mim_m3_1) |
| reg | [reg.md](design/reg.md) | five-transistor OTA follower driving a PMOS pass device, Miller capacitor on the pass gate, 10.8 pF on vreg, bleeder (R5) |
| ring | [ring.md](design/ring.md) | two three-inverter lvt rings cross-coupled, eight bands of switched finger strength |
| tap | [tap.md](design/tap.md) | TSPC divide-by-two on vreg, level shifter to vdd, clocked comparators giving the Gray quadrant of I and Q (R10) |
| ilfd | [ilfd.md](design/ilfd.md) | two CML stages (res_high_po load, lvt input and cross-coupled pairs), cross-connected; ring-switched input-pair tails; 4-bit binary DAC on the latch tails |
| cml2cmos | [cml2cmos.md](design/cml2cmos.md) | AC-coupled, replica-biased, current-limited inverters joined by a cross-coupled pair (R4) |
| psdiv | [psdiv.md](design/psdiv.md) | NAND clock mux, pulse-swallow divider N·P + S with N = 2, P = 4, static flip-flops with reset |
| obuf | [obuf.md](design/obuf.md) | glitch-free two-source switch (each enable retimed on its own clock, break before make, released when its source is dead; R11) and the route driver |
| behav | [behav.md](design/behav.md) | the behavioural view of every leaf (`behav/`) and the behavioural loop |

## The loop on transistors

The `loop` bench (`model/foyl.py loop`) brings the loop up as the sequencer will: band search at
vctrl = vmid (3 counts + 1, `model/measure.py`), the vctrl at which the ring runs at exactly twice
the target (what locking on the tap reaches), the trim rule of `model/trim.py` with the filter
held there (R1; a code matches only when the divider is locked to the ring: issue 4 case 2), then
the whole transistor deck (`netlist/foyl_analog.spice` with every leaf, both strobe routes) for
2.5 µs from vctrl preset at the lock value. psdiv is released from reset 60 ns in, and the
reference's first edge is put 1 ns after psdiv's first fb edge (found by a short run of the same
deck), so the loop starts from a 1 ns phase step and the pump is on before that first fb edge
(issue 4 case 4). The phase error per reference cycle (up width − dn width, R7) is written to
`phase_error_per_cycle.csv` in the run folder for the model issue.

Run A (`bash .ci/run` on a clean clone of 27db66e, the `loop` bench under `signoff run`; first-cut
tap in the loop):

| corner, rate | band | trim | locked | f_I (MHz) | first-cycle error | last 10 cycles, max | quadrature error | power | wall time |
|---|---|---|---|---|---|---|---|---|---|
| tt 320 | 3 | 7 | 1 | 320.001 | −1011 ps | 22.4 ps | 0.94° | 3.63 mW | 61 min |
| tt 360 | 4 | 7 | 1 | 360.000 | −1011 ps | 22.8 ps | 1.21° | 3.87 mW | 54 min |
| tt 400 | 4 | 7 | 1 | 400.000 | −1010 ps | 25.8 ps | 3.04° | 4.23 mW | 60 min |
| ss 320 | 6 | 7 | 1 | 319.999 | −1001 ps | 12.8 ps | 1.66° | 3.26 mW | 54 min |
| ss 400 | 7 | 7 | 1 | 399.999 | −1001 ps | 19.7 ps | 0.96° | 3.87 mW | 51 min |
| ff 320 | 1 | 7 | 1 | 320.000 | −1024 ps | 30.8 ps | 2.19° | 4.21 mW | 58 min |
| ff 400 | 2 | 7 | 1 | 400.000 | −1018 ps | 33.3 ps | 2.78° | 4.73 mW | 60 min |

Wall times are on a machine shared with the other benches and with design runs (load 8–16 on
8 cores); on a lightly loaded machine the 2.5 µs transient alone took 18 min (an early
`make loop` at tt 400 with the trim code given, before the divider's round 2). The quadrature error is the worst cycle in the last
0.5 µs at the far ends of the routes, without mismatch; at tt 400 it is already at the 3° of the
quadrature row, which the iq bench will judge with mismatch (pending). The residual 13–33 ps
phase error is static (pump and reset-path offsets), inside the 50 ps lock criterion.

The tap was redesigned after run A (round 3, [tap.md](design/tap.md)): the architecture's TSPC
divide-by-two on vreg cannot divide the ring's fastest band at the window's ends on this kit, so
the ring's op is AC-coupled into a self-biased inverter on vdd and divided there; the `vreg`
port stays in the port list but carries nothing. The ring's frequency with the new tap is within
0.3 % of that with the old one (tap bench, scratch comparison in tap.md). With the round-3 tap
the loop at tt 400 MHz (run C, `make loop` on 7d47e26) locks with band 4, code 7, power 4.18 mW,
a 25.3 ps residual error and 0.46° of quadrature error (3.04° with the first-cut tap in run A;
the cause of the difference has not been traced: issue 4 case 5 names the tap's sampling load on
I and Q as one candidate, for the iq bench to judge with mismatch).

## Ring gain and the loop

The ring's gain over the window is high (0.5–3.4 GHz/V averaged over 0.8–1.2 V, ring bench; the
per-band table is in [ring.md](design/ring.md)), because the ring runs near threshold at the
bottom of the window. At the lock point at tt 400 MHz (band 4, vctrl 1.013 V) the loop's hand
estimate with Icp = 20 µA, R = 8 kΩ and N = 10 puts the crossover near 3 MHz, at the top of the
1–3 MHz row; the `cp_i` table of `foyl_pkg` (0.75× where the gain is high) and the model with the
measured Kreg(s) and sampling delay come with the model issue (rows bandwidth and phase_margin,
pending).
