# Logic flow

The loop control `ctrl` goes through the kit's stock OpenROAD flow for asap7 (ORFS, under
`$FLOW_HOME`) from its SystemVerilog to a detailed route, and is then timed at the kit's slow and
fast corners. The flow is run from a build folder and never writes into `$FLOW_HOME`. Every
figure on this page comes from the routed layout, with parasitics extracted by OpenRCX.

Run it with

    make flow

which runs the bench `flow` through `signoff sim`. The script alone is

    .venv/bin/python benches/flow.py --run-dir build/runs/flow_mine

It prints the figures on stdout, one line a step and each corner's slacks on stderr, and exits
non-zero, with no figure, when a step fails, runs over its time, or leaves a report missing or
unreadable.

## Files

| file | contents |
|---|---|
| `flow/config.mk` | the ORFS design configuration |
| `flow/constraint.sdc` | clocks, port budgets, crossing bounds and derate, in ps and fF |
| `flow/post_cts.tcl` | timing repair after the clock tree |
| `flow/timing.tcl` | extraction and the timing, size and power reports at one corner |
| `benches/flow.py` | runs the flow and the timing, and parses every report |

## Flow settings

Every file in `rtl/` is read by the slang front end that Yosys has built in
(`SYNTH_HDL_FRONTEND = slang`), with `ctrl` as the top. The flow's own default corner is the fast
one, so synthesis maps at the slow corner (`CORNER = WC`), and repair works on both corners
(`CORNERS = slow fast`, with the platform's WC and BC NLDM libraries). The core is placed at 50 %
utilization with a placement density of 0.65. Global placement has no seed in this flow and is
deterministic, so no seed is set.

Timing repair after the clock tree is done in `flow/post_cts.tcl` instead of the stock step
(`SKIP_CTS_REPAIR_TIMING = 1`). It reads the SDC again with the tree built, so that clocks are
propagated and the port budgets count from the tree, and then repairs setup and hold with a hold
margin of 20 ps and legalises the placement. The SDC path is passed in `CTRL_SDC` because
`SDC_FILE` is no longer set at that step.

The flow stops after detailed routing and fill (`make route` of ORFS). The flow's `make lvs` fails
as installed, so the bench does not call it and no LVS is run on this layout.

## Clocks and constraints

| clock | port | period | reason |
|---|---|---|---|
| `clk` | `clk` | 4000 ps | the 250 MHz reference |
| `clk_cnt` | `clk_cnt` | 2040 ps | the divider's win at the fastest ring of any corner, 7.829 GHz at ff and 0 °C (DCO, Tuning figures) over 16 |

Every input other than the clocks arrives 1000 ps (a quarter of the reference period) after the
mean clock arrival at the registers, and every output is taken 1000 ps before it, so a port path
keeps half the period for the logic of `ctrl`. The minimum delays are 0. The budgets are set with
`at_mean_arrival` from the signoff command's `sdc.tcl`, which gives `-clock clk` before the tree
and adds the register nearest the mean arrival as `-reference_pin` after it. Inputs are driven by
a BUFx2 and outputs carry 2 fF. A derate of 5 % (`set_timing_derate -early 0.95 -late 1.05`)
applies to cells and wires.

The two clock domains meet in two places, and each keeps a bound instead of being cut:

| paths | constraint | reason |
|---|---|---|
| `clk_cnt` to `clk` (the gray count of `count_sync`) | `set_max_delay -ignore_clock_latency` 2040 ps, no hold check | one count period keeps at most one bit of the gray code changing at the first synchroniser flop |
| `rst_n` to `clk_cnt` (the count domain's reset synchroniser) | `set_max_delay -ignore_clock_latency` 2040 ps, no hold check | the reset is released into the count domain through its own synchroniser |

Note that `q` changes with the divider rather than with `clk` and is brought over by three flops.
It is given the same input budget as the other inputs, which only keeps its wires short.

## Timing

`flow/timing.tcl` loads the routed block with one corner's libraries at a time, extracts it with
the platform's OpenRCX rules and reads the same SDC with the tree marked as built. The bench takes
the worse of the two corners for setup and for hold. Times are converted from the timer's unit,
which `report_units` gives (ps), to ns. Routing violations are the last count of the detailed
router's log, which must agree with the number of entries in its final DRC report. Cells and area
leave out filler, decap and tap cells, and power is the fast corner's total, with every net and
input toggling 0.1 times a reference cycle and both clocks running at their full rates.

## Results

Run `signoff sim signoff/ringinject.toml flow` on the tree of commit 6244c66, in
build/runs/flow_fllnear/spec/flow/tt (layout, detailed route, OpenRCX parasitics, 2,622 CPU s).

| figure | slow | fast | bench figure | limit |
|---|---|---|---|---|
| reference period | 4.0 ns | 4.0 ns | 4.0 ns | at most 4.0 ns |
| worst setup slack | +0.187 ns | +0.903 ns | +0.187 ns | at least 0 |
| worst hold slack | +0.051 ns | +0.021 ns | +0.021 ns | at least 0 |
| routing violations | | | 0 | 0 |
| cells, without filler, decap and taps | | | 14798 | |
| standard-cell area | | | 1637.6 um² | |
| power | 0.853 mW | 1.42 mW | 1.42 mW (fast) | |

| path at the slow corner | slack |
|---|---|
| worst, `regs.fll_slow` through the FLL target, the count error and 9 e into the divider's numerator (`sequence_control.divide_numerator`) | +0.187 ns |
| the same through the FLL's two-code exit compare into `sequence_control.divide_denominator` | +0.199 ns |
| at commit 7c46c78, before the two-code exit: `regs.ndiv` through N times GAIN_TARGET into the divider's numerator | +0.296 ns |
| TDC word (falling edge) through the ones count and the FTL's 9:1 select into `filter.integrator` | +0.803 ns |
| the same into `filter.f` | +0.866 ns |
| FTL gain copies (`filter.*_held`) through the candidates into `filter.f`, in one period | +0.765 ns |
| next state into the `c` flops | +1.143 ns |

The last four paths come from the run of commit 7c46c78; the path report of run flow_fllnear
(slow/setup_paths.rpt) did not list them.

The worst hold path at the fast corner runs between the two gray-code synchroniser flops of
`count_sync`. The gain copies close in one period, so the SDC has no multicycle path for them. A
run of commit 37864bb, whose SDC still gave them two periods, had +0.552 ns of setup slack, and
those paths had +0.611 ns when timed in one period.

The FTL now works out its next integrator and fine code for each of the nine TDC counts in the
full cycle after each rising edge, and the falling-edge capture only has to count ones and
select one of them, so the fine code moves one reference cycle after its pulse. The sequencer,
the set-point trim and the register file take the reading from one register on the rising edge.
The nine candidates raised the cell count from 8810 to 14557 and the fast corner's power from
1.00 to 1.39 mW.

Before that, the first run of the flow had missed setup by 1.395 ns at the slow corner on the
paths from `tdc_word` to the next rising edge, where the FTL's arithmetic took about 3.3 ns of the
2 ns half period. The reading was then registered before the FTL, at a cost of one cycle of
latency (commit a9b7e97, setup +0.103 ns), and the divider was cut to two quotient bits a cycle
(Design failures, Flow failures).

The bench gives the router eight threads (CORES in benches/flow.py). A run took 30 minutes and
7895 CPU seconds on an otherwise idle machine (build/runs/flow8), with the same layout and
figures as on two threads, where the clean-clone run of 400e544 was still routing after
50 minutes. Detailed routing takes about half of it, in four passes.

## Planted fault

`tests/faults/flow_gray_bound.patch` types the bound on the gray count from `clk_cnt` into `clk`
as 2.04, the count period in ns, where the asap7 SDC is in ps. Every bit of the gray bus is then
held to 2.04 ps, which no path can meet, and the row logic_setup must fail. The fault runs the
whole flow again, so it costs another run's CPU time.

Before it starts the flow, the bench also reads the clock periods from `flow/constraint.sdc` and
stops when one lies outside 100 ps to 100 ns, because a clock period in ns would otherwise cost a
whole flow to find. A run of the flow with the count clock's own period written in ns (before
the RTL's setup fix, on a copy in /tmp/flowfault) had moved the fast corner's setup slack from
+0.369 to -1.078 ns.
