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

Run `signoff sim signoff/ringinject.toml flow` on the working tree with the 6-bit trim code, in
build/signoff/ringinject.sim.flow/spec/flow/tt (layout, detailed route, OpenRCX parasitics).

| figure | slow | fast | bench figure | limit |
|---|---|---|---|---|
| reference period | 4.0 ns | 4.0 ns | 4.0 ns | at most 4.0 ns |
| worst setup slack | -1.395 ns | +0.369 ns | -1.395 ns | at least 0 |
| worst hold slack | +0.050 ns | +0.022 ns | +0.022 ns | at least 0 |
| routing violations | | | 0 | 0 |
| cells, without filler, decap and taps | | | 10108 | |
| standard-cell area | | | 1150.2 um² | |
| power | 0.647 mW | 1.07 mW | 1.07 mW (fast) | |

Setup is not met at the slow corner. The worst paths start at `tdc_word`, which is captured on
the falling edge of `clk`, and end on the next rising edge, so they have half the reference
period (2 ns). The FTL's arithmetic from the reading to `f` takes about 3.3 ns at the slow
corner, and the paths from the reading to the FTL's integrator (-0.89 ns), the set-point trim's
code and flags (-0.40 ns) and `prdata` (-0.13 ns) miss as well. A full-cycle path of the
sequential divider, from the divisor to the remainder, misses by 0.07 ns. The fixes belong to
the RTL (Design failures, Flow failures). The count domain meets its period with 1.25 ns to
spare, the gray bus meets its bound with 1.88 ns to spare and the reset into the count domain
with 0.83 ns.

The run took 2436 CPU seconds and 21.8 minutes on 2 cores. Detailed routing took 1450 s of it,
global routing with its repair 540 s, the clock tree and its repair 257 s, placement 87 s, the
floorplan 35 s and synthesis 27 s. Most of the repair time goes to the paths that can't be
closed, so it will shrink once they are fixed, while detailed routing will not.

## Planted fault

`tests/faults/flow_count_period.patch` writes the count clock's period in the SDC as 2.04, in ns,
where the asap7 SDC is in ps. The count domain, the gray bus and the reset into the count domain
are then held to 2.04 ps, and the row logic_setup must fail. On a copy of the tree with the patch
applied (a clone in /tmp/flowfault, run build/signoff/ringinject.sim.flow/spec/flow/tt, layout),
the fast corner's setup slack fell from +0.369 to -1.078 ns and the slow corner's from -1.395 to
-1.445 ns. The run took 2236 CPU seconds. Because the row already fails without the patch, the
sign-off's fault check can't count the fault as caught until the setup paths above are closed.

The reference period written in ns is the same slip. It was not chosen, because every path of
the reference domain would then fail, and the flow's repair time grows with the number of
failing endpoints.
