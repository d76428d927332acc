# pfd: tristate phase-frequency detector with late and miss

Ports: `ref fb en up upb dn dnb late miss vdd vss` (xschem/pfd.sch, symbol xschem/pfd.sym).
All inputs and outputs are CMOS at vdd. 182 transistors of `nfet_01v8`/`pfet_01v8`, with the
wire loads of the developers' guide on every inner net (1 fF a gate input + 2 fF of route).

## Topology

- **Two static flip-flops with D = 1** (one on `ref` for up, one on `fb` for dn). Master:
  `M = NOT(R + CLK·Mb)` (an AOI21 with its inverter): M is set while CLK is low, held while CLK
  is high, and cleared by R, which dominates. Slave: `X = NOT(CLK·M + Q)`, `Q = NOR(R, X)`: Q
  rises on the CLK edge when M = 1 and holds until R. Static, so a dn held for microseconds
  (a lost reference) does not leak away at 125 °C, as a TSPC node would.
- **Reset**: `rst = NAND(NAND(qu, qd), en)`, so rst = AND(up, dn) OR NOT en. The loop (flip-flop,
  two NANDs, the slave NOR) is the reset delay; the flip-flop outputs are buffered so the loop
  stays lightly loaded. en = 0 holds both flip-flops reset: up = dn = 0.
- **miss** (R8; issue 4 case 1): a latch open while fb = 0 samples qd (taken two inverters down
  the late line for hold margin); its slave sets `miss` on the fb rise if that sample is 1, i.e.
  an fb edge arriving while dn is still set by the previous fb edge. `miss` is cleared by the
  buffered qu (the next ref edge) or en = 0. The outputs are `up = qu·NOT miss` and
  `dn = qd·NOT miss` (NAND + buffers), so the pump turns off one gate after `miss`. The
  flip-flops are not touched: the next ref edge sets qu, resets both, and clears `miss`.
  In lock with jitter (ref, fb, fb, ref with fb 10 ps after then 10 ps before ref) qd was
  already reset by the first ref edge, so the sample is 0 and `miss` does not fire.
- **late** (R9): `set = qu·qu(t − τ) + qd·qd(t − τ)` with τ a six-inverter line (two of
  L = 0.15, four of L = 0.45), about 1 ns at tt; a short pulse is swallowed by the line. A
  set-dominant latch holds `late`; it is cleared by a pulse from 2 to 5 inverter delays after each
  ref rise (after reference-domain logic has sampled it), or by en = 0. So `late` rises on an up
  or dn pulse wider than the line and stays high until just after the next ref edge.
- **Outputs**: up/dn through three inverters, upb/dnb through one inverter, an always-on pass
  gate and one inverter, so the complements cross within ~45 ps of each other (upb is
  measured 46 ps shorter than up at tt, `build/work/pfd/dbg.sp`). Last stages 1.0/2.0 µm for the
  pump's switch gates and 20 µm of route.

## Sizes and why

| devices | size (W/L µm) | reason |
|---|---|---|
| inverters | 0.42/0.15 N, 0.84/0.15 P | minimum, PMOS twice for equal edges |
| NAND2 | 0.84 N stacked, 0.84 P | stacked NMOS twice as wide |
| NOR2 | 0.42 N, 1.68 P stacked | stacked PMOS four times |
| AOI21 | 0.84 N stack, 0.42 N, 1.68 P | as NAND/NOR |
| slave NOR | 0.84 N, 2.5 P | short reset: its fall ends the reset pulse |
| reset NANDs | 1.68/0.15 N and P | drive the four reset inputs quickly |
| late line | 4 × 0.42/0.45 N, 0.84/0.45 P | ~1 ns at tt (1.07 ns at L = 0.5, trimmed to 0.45) |
| output inverters | 1.0 N, 2.0 P | the pump's steering switches + 5 fF of route |

## Figures

Bench `benches/pfd.sp` (pfd, cp at code 01 = 20 µA, lpf; an ideal 10 µA into `ib` and an ideal
1.0 V `vmid` stand in for `bias`). Run with the deck body through `model/spice.py`'s `Sim` at each
corner (the corner header of the locked limits, fast combined models; scratch runner
`build/work/pfd/run.py pfd <corner>`), `tran 10p 175n`, about 3.5 min a corner. At ff it was run again
with `signoff sim build/work/pfd/foyl_try.toml pfd --corner ff` (scratch copy of signoff/foyl.toml
with the proposed entries, the final 8.0 kΩ filter): the same figures (reset 225.8 ps, step 12.10 mV).

| figure | tt | ss | ff | want |
|---|---|---|---|---|
| pfd_reset_ps | 279 | 356 | 226 | ≥ 150 |
| late_fb_early (fb 1.5 ns early) | 1 | 1 | 1 | 1 |
| late_fb_late (fb 1.5 ns late) | 1 | 1 | 1 | 1 |
| late_in_lock (±50 ps) | 0 | 0 | 0 | 0 |
| miss_in_lock (ref, fb, fb, ref, ±10 ps) | 0 | 0 | 0 | 0 |
| miss_on_lost_ref | 1 | 1 | 1 | 1 |
| lost_ref_step_mv | 11.0 | 11.2 | 12.1 | ≤ 15 |

The bench ran with the filter's first R (L = 22 µm, 7.5 kΩ); the step after settling is
Q/(C1 + C2), which R does not change. An earlier run of the same bench had the pump at code 10
(25 µA) by a wiring slip and gave 13.7/14.0/15.1 mV at tt/ss/ff (`docs/failures.md`).

Scratch runs (`build/work/pfd/dbg.sp`, one pfd, `tran 20p 60n`, same runner): late-line delay
(buffered qu to the line's end) 0.96 ns tt, 1.28 ns ss, 0.72 ns ff; reset pulse 280/355/227 ps
at tt/ss/ff; in the same deck late rose with fb 1.4 ns and 1.8 ns late at every corner and with
1.0 ns late at tt and ff, not at ss.

## Limits of this cut

- `lost_ref_step_mv` is measured at 20 µA (code 01). The dn pulse before `miss` lasts one
  reference period (25 ns), so the step scales with Icp: at code 11 (30 µA) the same bench at ff
  gives 18.1 mV, over the 15 mV of R8 (scratch copy `build/work/pfd/pfd11.sp`, i0 = i1 = vdd,
  same runner). With `miss` defined as issue 4 asks, R8 holds only for Icp ≤ ~24 µA at ff
  (codes 00 and 01) unless C1 + C2 grows; not fixed in this cut.
- Not in the bench: en = 0 holding up = dn = 0 beyond the first 5 ns (it holds both flip-flops
  in reset by construction), `late` and `miss` cleared by en = 0.
- The late threshold follows the corner (gate delays): ~0.8 ns at ff to ~1.4 ns at ss.
- `bias` is not in the bench yet (ideal 10 µA and 1.0 V).
