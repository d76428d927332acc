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
adders' carries were the slip detector's slowest stage) and two kit cells that Magic's deck flags
as drawn (`clkdlybuf4s15_1`, `a2111oi_0`, licon.8a) are not used.

## Results

Run **F3** (2026-12-24, on 6ebe4c7): `FLOW_CORES=2 /usr/bin/time -v signoff sim signoff/foyl.toml
flow`, the bench through signoff (`row flow_setup, missed`, the seven others met). Run F2, the
same configuration by `tclsh flow/flow.tcl` just before (its Magic step also checked each kit
cell alone), gave the same eight figures.

| row | figure | limit |
|---|---|---|
| flow_ref_period | 25 ns | ≤ 25 |
| flow_apb_period | 10 ns | ≤ 10 |
| flow_setup | **−1.504 ns** (slow; fast +1.078) | ≥ 0: unmet |
| flow_hold | 0.103 ns (fast; slow 0.274) | ≥ 0 |
| flow_drc | 0 (router 0, Magic 0) | 0 |
| flow_lvs | 0 (Netgen: circuits match uniquely) | 0 |
| flow_antenna | 0 | 0 |
| flow_electrical | 0 (slew 0, capacitance 0) | 0 |

The setup miss is the tap domain alone (F3's routed block read again with report.tcl's setup and
`report_checks` by group): the slip detector's `turn` registers (−1.50 ns; `tap_clk` period_min
4.00 ns, 250 MHz, at the slow corner). The other groups meet at the slow corner: ref_clk +4.30 ns, pclk +2.11, fb_clk +2.82, the asynchronous (recovery) group +1.18.
A pipeline stage in `foyl_slip` would close it, but it moves the logic's timing, which is not the
flow's to change (docs/failures.md, flow item 3).

Time of F3: wall 10 min 8 s (607 s in the script: ORFS 520, timing 7, Magic 78, Netgen 2) with
`FLOW_CORES=2`; CPU 861 s user + 21 s system (14.7 CPU-minutes), with the machine's other cores
busy; F2 took 9 min 39 s and 13.5 CPU-minutes. The detailed router takes most of ORFS's time
(266 s in F2), then global routing with its repair (99 s). With one thread, ORFS alone took 10 min
23 s in T1 (40 %, `tap_clk` at 1 ns, docs/failures.md), so on CI's one core the whole run is likely
over the 10 minutes aimed at; one thread was not timed on this configuration.
