# Foyl behavioural views

One file a leaf, each the behavioural subcircuit of the same name and the same ports, in the
same order, as the transistor leaf and `netlist/foyl_analog.spice`. They are written with
B-sources, plain R and C, and XSPICE digital models (`adc_bridge`, `dac_bridge`, `d_dff`, gates),
need no kit models, and follow the electrical conventions of the architecture: logic at `vdd`
(0 or `vdd`), bias pins as diode inputs (a 65 kΩ resistor to `vss`: 0.65 V at 10 µA), the ring's
`op`/`on` rail to rail 0..`vreg`, the divider's outputs CML below `vreg`, CMOS outputs 0..`vdd`.
They are for SoC simulation and for the behavioural loop `benches/loop_behav.sp`; no row of the
specification is judged on them.

Parameters are global `.param`s at the top of each file (prefixed by the cell's name), so a deck
can override them after the `.include`, and the ring's bands and the divider's trim curve can be
filled in from the transistor benches.

| cell | model | parameters | limits |
|---|---|---|---|
| `bias` | 10 µA sources from `vdd` into `ib_cp`, `ib_reg`, `ib_ilfd`, 20 µA into `ib_conv`, with 0.2 V of compliance; `vmid` = 1.0 V behind 1 kΩ; `pd` = 1 turns all off | `bias_i`, `bias_vmid`, `bias_rmid`, `bias_icore` | no start-up, no temperature or supply dependence |
| `pfd` | tristate PFD of two `d_dff` with a 200 ps reset delay, disabled by `en`; `late` (a pulse still high 1 ns after its edge; held until 100 ps after the next ref edge); `miss` (an fb edge while dn is still set by the previous fb edge; gates up and dn at once; cleared by the next ref edge) | `pfd_trst`, `pfd_tlate`, `pfd_tclr`, `pfd_td`, `pfd_tr` | the time step is its timing resolution (`adc_bridge` places an edge at the first time point after the crossing); no dead zone or mismatch |
| `cp` | current into `vctrl` = Icp·(up − dn), Icp = (0.75 + 0.25·(2·i1 + i0))·20 µA; falls to 0 within 0.2 V of either rail; `en` = 0 tristates; `preset` ties `vctrl` to `vmid` through 200 Ω | `cp_iunit`, `cp_rsw`, `cp_vsat` | no mismatch, charge sharing, leakage or dummy-branch buffer; up/dn are ideal switches |
| `lpf` | R in series with C1, C2 across: the drawn block's values | `lpf_r` 8 k, `lpf_c1` 45 p, `lpf_c2` 1.1 p | ideal R and C (no resistor noise, no MIM bottom plate) |
| `reg` | `vreg` = `reg_gain`·`vctrl` through one pole at `reg_fc` (25 MHz), at most `vdd` − 0.15 V; ideal output (load-independent); the load current and 60 µA are drawn from `vdd` | `reg_gain`, `reg_fc`, `reg_drop`, `reg_iq` | no load regulation, no PSRR, no noise, no second pole |
| `ring` | f = f_band(b2 b1 b0)·(1 + `ring_kv`·(`vreg` − 1.0)); phase = ∫f dt (1 V a cycle on 1 pF); `op` = `vreg`·(1 + tanh(A·sin 2πφ)/tanh A)/2, `on` its complement; current `ring_ceff`·`vreg`·f from `vreg` | `ring_f0`…`ring_f7` (band centres at `vreg` = 1.0 V), `ring_kv`, `ring_edge` (A), `ring_ceff` | linear in `vreg`; no phase noise, no supply pushing except through `vreg`; stops below ~0.5 V |
| `ilfd` | Adler-type phase model: dθ/dt = f0·(1 − (2·`ilfd_lock`/`ilfd_a1`)·u·sin 4πθ), u = (injp − injn)/`vreg`; locks while \|f_inj − 2·f0\| ≤ `ilfd_lock`·2·f0, else beats at its own frequency, pulled; f0 = `ilfd_fmin`·`ilfd_step`^code·(1 + `ilfd_kv`·(`vreg` − 1)); I = cos 2π(θ − `ilfd_phoff`), Q = sin(…) (Q lags I by 90°); outputs `vreg` − 0.3 ± 0.15 V | `ilfd_fmin`, `ilfd_step` (16 codes span 1.04^15 = 1.8×), `ilfd_kv`, `ilfd_lock` (0.18), `ilfd_a1` (fundamental of the ring view's output, 1.2134 for A = 3: re-fit it if `ring_edge` changes), `ilfd_vdrop`, `ilfd_amp`, `ilfd_edge`, `ilfd_phoff`, `ilfd_itail` | quadrature is exact by construction (no mismatch); no swing or common-mode change with trim; lock range symmetric in frequency |
| `tap` | `d_dff` divide-by-two of `in` (read against `vreg`/2) to `out` at `vdd`; on each rising edge of `out` it samples `ip` and `qp` against `vreg` − 0.3 V: q1 = not(Q > 0), q0 = not(I > 0), the Gray quadrant 00, 01, 11, 10 | `tap_vcm`, `tap_td`, `tap_tr`, `tap_iq` | flip-flop starts at 0; no level-shifter delay |
| `cml2cmos` | out = `vdd`·(1 + tanh((inp − inn)/`c2c_vs`))/2 behind 100 Ω; any common mode | `c2c_vs` 30 mV, `c2c_rout`, `c2c_iq` | no offset, no delay, no duty error |
| `psdiv` | 2:1 clock mux (`sel_tap`), a synchronous `d_dff` counter of 8 + S states (S = 2·s1 + s0), fb = count bit 2: one rising edge per 8 + S inputs; `rst` clears it (fb low) | `ps_td`, `ps_tr`, `ps_iq` | the ratio of the drawn 2/3 prescaler with P = 4 and the S counter, not its structure; S = 3 gives 11 |
| `obuf` | out = `vdd`·en·(byp ? ref : in) as a smooth function of its inputs, behind 50 Ω into the route | `obuf_rout`, `obuf_iq` | the drawn block's glitch-free retimed switch is not modelled: `byp` and `en` act at once |

Supply currents: each view draws its current where the drawn block does (ring, divider and the
tap's divide-by-two from `vreg`, the rest from `vdd`; the regulator passes its load current to
`vdd`); CMOS outputs (converters, buffers) draw their charging current from `vdd`. The figures
are planning values, not measurements; the power printed by the behavioural loop is only a
check that the accounting adds up.

## Use

```
.include behav/ring.spice          $ and the other ten
.include netlist/foyl_analog.spice
.param ring_f4=735e6               $ overrides after the include (ngspice takes the last .param)
```

Decks with XSPICE views: ngspice sets `trtol` = 1 when it finds XSPICE devices; `.options
xtrtol=7` keeps the usual value. The phase integrators are held at 0 in the DC point and start
with the transient. `benches/loop_behav.sp` is the whole loop (see `docs/design/behav.md`).
