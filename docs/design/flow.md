# flow: the logic through OpenROAD on sky130hd

`tclsh flow/flow.tcl` (`make flow`, and the bench `flow` of `signoff/foyl.toml`) takes `rtl/`
through the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`, platform sky130hd) into
`build/flow/`, emptied first, then checks the routed block itself:

| step | what | file |
|---|---|---|
| ORFS, synthesis to GDS | Yosys with its slang front end (all of `rtl/` at once, no mend needed), floorplan, placement, clock trees, global and detailed routing, fill, GDS | `flow/config.mk`, `flow/constraint.sdc` |
| timing and rules | one OpenROAD session on `6_final.odb` with both Liberty corners, the SDC and OpenRCX's SPEF: worst setup and hold slack a corner, Liberty slew and capacitance violators, `check_antennas`; writes the final netlist with supplies (fill and tap cells left out) | `flow/report.tcl` |
| DRC and extraction | Magic with the kit's magicrc reads the final GDS, full DRC of the top cell, `ext2spice lvs` | `flow/extract.tcl` |
| LVS | Netgen with the kit's setup: the extraction against that netlist, the kit's `sky130_fd_sc_hd` spice for the cells | `flow/lvs.tcl` |
| rows | the eight figures from the reports; a missing or unparsed report fails the bench | `flow/rows.py` (tests: `tests/test_flow_rows.py`) |

The flow's own `make lvs` fails as installed, and its `make drc` (KLayout's deck) ran past 10
minutes on this block, so Magic and Netgen serve for both (docs/failures.md, flow items 4 and 5).
`drc_errors` is the detailed router's last count plus Magic's, `lvs_errors` counts Netgen's
unmatched nets, devices, pins, properties and count differences (one at least when Netgen does
not say the circuits match).

## Corners, derate and clocks

`CORNERS = slow fast`: `sky130_fd_sc_hd__ss_100C_1v60` and `__ff_n40C_1v95`, so the repair sees
setup at the slow corner and hold at the fast one; 0.1 ns setup and hold margins; 5 % early and
late derates on every cell and net in the SDC; 0.2 ns setup and 0.05 ns hold uncertainty. OpenRCX
has one set of rules (nominal RC), read at both corners.

| clock | port | period | why |
|---|---|---|---|
| ref_clk | ref_clk | 25 ns | the 40 MHz reference |
| pclk | pclk | 10 ns | APB, 100 MHz |
| tap_clk | tap_o | 2.5 ns | ring / 2: its results (slip detector, psdiv's release) count from the tap-lock step on, where the loop holds it at 40 MHz × (8 + S) ≤ 400 MHz |
| fb_clk | fb | 6 ns | psdiv's output counts in the band search too, where the ring's top point (1966 MHz, ff −40 °C, vctrl 1.2 V; docs/design/ring.md) gives fb 983 / 8 = 123 MHz (8.1 ns); 6 ns adds a third |

The four are asynchronous (`set_clock_groups`): every crossing passes a synchroniser, a word
synchroniser or a Gray word (docs/design/logic.md). APB ports get 2 ns each side of pclk; `late`
and `miss` 5 ns on ref, `q1 q0` 0.2 ns on the tap; the analog's controls and `lock` 5 ns on ref;
`rst_n` is a false path (it asserts the reset synchronisers, whose release is timed).

## Floorplan

2,488 cells from synthesis (26,819 µm²); 40 % core use with a 5 µm core margin: a 268.9 µm
square die; 31,451 µm² of cells after repair (47 %). The platform's adder map is off (its full
adders' carries were the slip detector's slowest stage) and three kit cells that Magic's deck flags
as drawn (`clkdlybuf4s15_1`, `a2111oi_0`, `buf_16`, licon.8a) are not used. (The cell counts are
run F3's, before the tap logic's re-cut below.)

## Results

Run **F7** (2026-12-24 04:40-04:54, the tree of 98a88ee): `FLOW_CORES=1 /usr/bin/time -v tclsh
flow/flow.tcl`, one thread as the bench runs under signoff.

| row | figure | limit |
|---|---|---|
| flow_ref_period | 25 ns | ≤ 25 |
| flow_apb_period | 10 ns | ≤ 10 |
| flow_setup | 0.015 ns (slow; fast +1.582) | ≥ 0 |
| flow_hold | 0.042 ns (fast; slow 0.117) | ≥ 0 |
| flow_drc | 0 (router 0, Magic 0) | 0 |
| flow_lvs | 0 (Netgen: circuits match uniquely) | 0 |
| flow_antenna | 0 | 0 |
| flow_electrical | 0 (slew 0, capacitance 0) | 0 |

Time of F7: wall 13 min 32 s (812 s in the script: ORFS 729, timing 5, Magic 75, Netgen 3) on
one thread, the machine otherwise idle but for file edits.

**The tap domain.** `tap_o` clocks the slip detector (`foyl_slip`) and psdiv's release
(`foyl_align`) at up to 400 MHz; at the slow corner a flop's clock-to-Q (0.84-1.0 ns), setup
(0.15-0.29 ns), the 0.2 ns uncertainty and the derate leave about 1.2 ns for logic. Four runs, each
on the routed block, one cut of the logic between them (docs/failures.md, flow item 3; the logic's
notes, docs/design/logic.md):

| run | the tap logic | worst setup slack, slow | where |
|---|---|---|---|
| F3 (6ebe4c7) | slip's 4-bit signed turn added in one cycle; release's 4-bit down-count | −1.504 ns | `u_slip.turn` |
| F4 | the turn as a one-hot place, the step registered | −0.890 ns | `u_align.cnt` (the count's zero test and load) |
| F5 | the move registered; the release a one-hot shift | −0.476 ns | `u_align.sh` (the edge test), `u_slip.up1` |
| F6 | slip in three stages (step, move, place); the ref edge registered | −0.017 ns | `u_slip.pos[3]` (a weak a222oi behind a move flop of fanout 9) |
| F7 | the repair's setup margin 0.3 ns (was 0.1) | +0.015 ns | met |

F4-F6 ran with `FLOW_CORES` 2-4 on the tree between 03:56 and 04:40; each cut kept every one
of `make cal`'s 38 cases passing with run J's results (slip's lock 25 ns later from F6 on).
The other clock groups met throughout (F3: ref_clk +4.30 ns, pclk +2.11, fb_clk +2.82, the
asynchronous recovery group +1.18). The slack left at the slow corner is thin: 15 ps.
