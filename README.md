# libring-inject

libring-inject is a 4.0 GHz injection-locked all-digital PLL for the core clock of a many-core
accelerator. A five-stage inverter ring is pulled into phase once per 250 MHz reference cycle by a
narrow pulse on one of its nodes, and a digital frequency-tracking loop (FTL) keeps the ring's
free-running frequency just below N times the reference, so that each pulse makes only a small,
steady correction. The design is pre-layout on the ASAP7 kit at 0.7 V ±5 % and 0 to 105 °C, with
N = 13 to 19 (3.25 to 4.75 GHz). Circuits are xschem leaf cells with hand-written SPICE above them,
the logic is SystemVerilog, and the benches and measurements are Python.

## Block diagram

```
 ref 250 MHz --+--> pulse_gen --pulse--> inj_nmos --drain--> p1 of dco
               |        |  inj_en (latched while ref is low)
               |        +--pulse_copy--> tdc start, divider reset release
               +--> inject_multi (INJ_MODE): replica line of ring stages, four pulses
               |        on p3, p5, p2, p4 as each falls (idle in the default mode)
               |
               |    c[5:0] f[6:0]   dco: 5 stages, coarse C bank, fine gate-load bank
               |   --------------->  p1..p5 --p3--> outbuf --> clock-tree stub --> clk_out
               |                      |p5
               |                      +--> replica stage gated by win --> tdc stop
               |                      |p4                     |p2
               |                      +--> divider --dout--> window flop --win--> tdc, ctrl
               |                                 | q[3:0]
               v                                 v
       ctrl (SystemVerilog): tdc decode, FTL, sequencer, counters, lock detect, registers
```

## Results

Figures come from the schematic (no analog block is drawn), the logic's routed layout, the loop
model or the RTL, as the source column says, and from the runs that the run column names. Every
own FinFET carries its source and drain junctions (doc/junctions.md) in the runs marked
"schematic with junctions", which were made on the branches that added them (i14-junctions,
i14-dco, i14-tdc and i14-pulse, all merged). Rows that are not met or not built yet are listed in
`signoff/pending`, which CI prints. `make datasheet` gathers every row of a sign-off run into
doc/datasheet.md.

| figure | value | limit | source | run |
|---|---|---|---|---|
| DCO range, worst corners, with the multiphase block's idle loads and the held plates | fmin 3.149 GHz (ff 0 °C), fmax 5.118 GHz (ss 105 °C) | 3.2 and 4.8 GHz | schematic with junctions | dco bench, runs build/runs/dco_final_ss, dco_settle_tt and dco_settle_ff of branch i14-dco |
| least coarse-band overlap | 17.30 % (ss 0 °C) | at least 10 % | schematic with junctions | same runs |
| fine gain after the gain trim, worst of N = 13 to 19 | 0.937 to 1.041 of nominal | 0.8 to 1.2 | schematic with junctions | same runs, every corner and temperature |
| injection lock range at N = 16, and its ratio to the theory | 41.4 MHz, 0.98 (tt 0 °C), 53.2 MHz, 0.85 (ss 105 °C), 37.3 MHz, 0.96 (ff 0 °C) | | schematic with junctions | same runs |
| multiphase lock range at N = 16 | 72.7 MHz (tt 0 °C), 78.4 MHz (ss 105 °C), 71.2 MHz (ff 0 °C), 1.5 to 1.9 times the single-node range | | schematic with junctions | same runs |
| b at the set-point | 0.466 (tt), 0.439 (ss), 0.473 (ff) at N = 16, 0.496 (N = 13, tt), 0.438 (N = 19, tt) | 0.40 to 0.50 | schematic with junctions | injection bench, runs build/runs/pw_inj_tt, _ss and _ff of branch i14-pulse |
| injection pulse width, timed by ring-stage replicas | 43.6 (tt), 44.4 (ss), 43.0 ps (ff), 51.9 and 37.8 ps at N = 13 and 19 (tt), 42.5 to 45.4 ps at the four crossings | 35 to 55 ps | schematic with junctions | injection bench, same runs and build/runs/cross_injection_* |
| multiphase injection: b at e* | 0.825 to 0.828 | | schematic with junctions | injection bench, same runs |
| injection strength b across 3.5 ± 2.9 ps | 0.567 to 0.592 (out of reach, pending) | at least 0.95 | schematic with junctions | injection bench, same runs |
| TDC set-point against -3.5 ps, at the trim code | -0.08 (tt, d = 28), +0.02 (ss, d = 20), +0.09 ps (ff, d = 33); +0.18 and +0.05 ps at N = 13 and 19 (tt) | ±1.5 ps | schematic with junctions | tdc bench, runs build/runs/i14_tdc_tt, _ss and _ff of branch i14-tdc |
| TDC set-point untrimmed (d = 32), flop hysteresis | -1.84, +2.86, -3.86 ps; 0.14, 0.16, 0.14 ps | hysteresis under 0.5 ps | schematic with junctions | tdc bench, same runs |
| TDC trim step and range (six bits) | 0.41 to 0.53 ps, 25.9 to 33.3 ps | | schematic with junctions | tdc bench, same runs |
| dither span, and its memory of the last code | 0.867 (tt), 0.936 (ss), 0.826 LSB (ff) at N = 16, 0.834 and 0.902 at N = 13 and 19 (tt); memory -0.002 to -0.005 ps | 0.79 to 0.96 LSB | schematic with junctions | tdc bench, same runs |
| trimmed set-point under 15 mV mismatch, mean + 3 sigma | 0.96 ps on seeds 1 to 20 (worst seed 1.23 ps), one seed at the trim's end (d = 0) | ±1.5 ps | schematic with junctions | mismatch bench, tt, build/runs/i14_mismatch_tt of branch i14-junctions |
| spur of the worst seed's A | -33.2 dBc (A = 5.46 ps) | at most -30 dBc | schematic with junctions | same run |
| FTL bandwidth | 3.14 to 3.95 (tt), 3.04 to 3.56 (ss), 3.52 to 4.77 MHz (ff) | 3 to 6 MHz | model | model bench at N = 13, 16, 19, runs build/runs/i14_model_tt of branch i14-tdc, i14_model_ss and i14_model_ff of branch i14-junctions |
| jitter-transfer peaking of the edge after each pulse, at the trimmed set-point (edges later in the reference cycle peak higher) | 0.44 to 0.65 dB | at most 1.5 dB | model | same runs |
| cold start, worst of 8 ring phases | 2.76 to 2.91 us | at most 4 us | model | same runs |
| integrated jitter, 10 kHz to 100 MHz | 0.67 ps (estimate from ISF and .noise sensitivities) | at most 4.5 ps | schematic with junctions and loop equations | noise bench, tt, build/runs/i14_noise_tt of branch i14-junctions |
| logic bench | 0 failures, cal_fail flagged, 0 unknowns after reset; trim cases end +0.03, -0.07, -0.10 ps from target at tt, ss, ff; KI within -1.3 to +2.1 % of K N / (16 D) | | RTL | logic bench, commit d9299d6 |
| loop locks (model settles, transistors hold lock) | 1 at tt, ss and ff | 1 | model and schematic with junctions | loop bench, runs build/runs/i14_loop3_tt, i14_loop2_ss and i14_loop_ff of branch i14-junctions |
| mean TDC code over the quiet dither period (lock window 1 to 2) | 1.75 (tt), 1.75 (ss), 1.125 (ff) | | schematic with junctions | same runs |
| reference spur, undisturbed dither period | -34.3 (tt), -35.5 (ss), -36.0 dBc (ff) | at most -30 dBc | schematic with junctions | same runs |
| power locked at 4.0 GHz | 0.45 mW (tt), 0.35 mW (ss), 0.60 mW (ff) | at most 12 mW | schematic with junctions | same runs |
| model against transistors, 12 ps phase step / six-code frequency step | 2.7 / 19.1 % (tt), 1.7 / 2.6 % (ss), 0.8 / 22.4 % (ff) (pending) | at most 20 % | model and schematic with junctions | same runs |
| quiet period against the fits: slip / boundary | +0.08 / -0.32 ps (tt), +0.02 / -2.17 ps (ss), -0.05 / -0.02 ps (ff) (boundary pending) | 0.1 ps a cycle / 0.5 ps | model and schematic with junctions | same runs |
| ring period drift 5 to 20 ns after a band change, worst band | 6.74 (tt 0 °C), 13.94 (ss 0 °C), 2.32 ps (ff 0 °C) a reference cycle (pending) | at most 0.1 ps | schematic with junctions | dco bench, the runs of the first row |
| logic through the stock OpenROAD flow, worst of slow and fast, 5 % derate | period 4.0 ns, setup slack +0.187 ns (slow), hold slack +0.021 ns (fast), 0 routing violations | 4.0 ns, at least 0, at least 0, 0 | layout | flow bench, commit 6244c66, run build/runs/flow_fllnear (doc/flow.md) |
| logic size and power | 14798 cells, 1638 um², 1.42 mW (fast corner) | | layout | same |
| analog core area, estimate before layout | 23,904 um², of which the multiphase block 16,995 um², the DCO 4,240 um² and pulse_gen 2,544 um²; the coarse banks' hold resistors (974 MOhm in all, drawn as poly at 500 ohm a square in the estimate) and capacitors take most of it | | schematic | `python -m ringinject.area` on the merged tree of branch i14-junctions |
| output edge, far end of the stub | 11.1 ps (tt); 6.9 to 16.5 ps before the junctions | at most 25 ps | schematic with junctions | outbuf bench, build/runs/i14_outbuf_tt of branch i14-junctions |
| output duty-cycle error, far end | 0.03 % (tt); 0.01 to 0.11 % before the junctions | at most 3 % | schematic with junctions | same run |

The 1.7 ps offset that the ss runs showed before came from the coarse bank's floating plates, whose
charge kept the ring slowing down after the bench took its lock code (design review LB-1). With the
plates held and one cycle of FTL latency, the run in lock at ss holds e at -4.7 to -4.6 ps and its
quiet slip agrees with the DCO fit within 0.09 ps a cycle. The run in lock now takes its trim code
from its own TDC fit, KI from GAIN_TARGET through the logic's gain arithmetic, and its fine code
from a free run of the core (doc/loop.md).

The full settling run on transistors, `make loop CORNER=...`, starts the logic 3 fine codes slow
of the set-point with a phase error and tracks for 36 reference cycles (g = 0.09, the gain of
its recorded runs). Its figures are these (schematic):

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| locked, cycles in the lock window at the end | 1, 28 | 1, 26 | 1, 21 | sign-off run of a clean clone of commit 166e3b1, before the start-delay DACs |
| settling from the first pulse | 48 ns | 56 ns | 76 ns | same |
| reference spur | -35.5 dBc | -33.1 dBc | -38.1 dBc | same |
| power, locked | 0.33 mW | 0.25 mW | 0.45 mW | same |
| locked with the start-delay DACs, cycles in the window | 1, 21 | | | `make loop CORNER=tt`, clone of commit c33e017 |
| settling, spur and power with the DACs | 76 ns, -35.2 dBc, 0.344 mW | | | same |

With the DACs the 4 ps run at tt stopped on a too-small time step and its 2 ps rerun took 2628
CPU seconds, so the full run is a make target and CI runs the two shorter runs.

## Wire loads doubled

No analog block is drawn, so `make wireload` stands in for the layout: it runs the injection and
TDC benches again with every estimated wire load doubled (cwire 0.3 fF) at tt, ss and ff and
writes doc/wireload.md, with every figure and the margin of every row before and after. The page
now holds a run with junctions on every device, made on branch i14-loads before the new dither
and pulse generator were merged, in which 5 of the 12 runs failed (the TDC at tt on the settling
ring, the injection bench's multiphase setup at tt and ss); those faults were mended on the other
branches, and the study has not been run again on the merged circuits (signoff/pending,
wireload_merged). Before the junctions no row was lost, and the smallest margins were the pulse
width at ss (53.6 ps against 55 ps) and b at the set-point at N = 19, tt (0.424 against 0.40).

## Getting started

You need the tools that the machine provides (ngspice 45 with OSDI and XSPICE `d_cosim`, xschem,
Icarus Verilog 13, Yosys) and the ASAP7 kit under `$PDK_ROOT`. The project is signed off by the
`signoff` command, which it needs as a tool: only a last line of `SIGNOFF PASS` is signed off,
`SIGNOFF OPEN` means that every failing item is on `signoff/pending`.

Run the closed loop at the typical corner (this sets up the Python environment, the netlists and
the logic first):

```
make loop CORNER=tt
```

Run the tests and the sign-off, as CI does:

```
bash .ci/run
```

`make test` is the test command itself: pytest on `tests/`, then `signoff run` on every
configuration in `signoff/`, failing on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Other targets: `make setup`, `make netlists`, `make rtl`, `make logic`, `make model CORNER=tt`,
`make noise` (the jitter budget at tt, doc/noise.md), `make wireload` (the injection and TDC
benches again with every wire load doubled, at tt, ss and ff, which writes doc/wireload.md),
`make crossings` (each block's shortest bench at the four corner crossings, which writes
doc/crossings.md),
`make bench BENCH=tdc CORNER=ss`, `make dco-bench CORNER=ss` and `make dco-sweep CORNER=ss
TEMP=105`, which sweeps all 64 bands where CI sweeps the carry pairs (see doc/dco.md), `make flow`
(the logic through the kit's stock OpenROAD flow to a detailed route, timed at the slow and fast
corners, doc/flow.md), `make multiphase CORNER=ss` (the injection and DCO benches with their multiphase runs, which
CI's runs leave out), `make loop-multi` (CI's run in lock on transistors at tt with multiphase
injection, outside CI, about 18 CPU minutes) and `make datasheet`, which writes doc/datasheet.md
from the last sign-off run, with the area and the plots.

## CPU time and the loop bench

The transistor loop deck holds the whole core, the kit cells that stand for the logic's drivers
and inputs, the reference driver and the clock-tree stub. On this machine it costs about 5 CPU
seconds a simulated nanosecond at a 4 ps step cap when few jobs run, and about 1.6 times that when
eight run side by side, as in CI. A settling run of 43 reference cycles therefore takes 30 to 60
minutes a corner, over the specification's 30-minute line, so CI's loop bench runs the two
shorter runs that the specification allows: the loop model's settling run, fitted at the
corner, and 27 reference cycles on transistors started in lock, with a phase step and a
frequency step (doc/loop.md).

`make test` prints the CPU seconds of every bench run and their sum. CI runs over its
30-minute aim and, on this machine, over its 120-minute limit. The figures of the last
clean-clone run, a bench at a time against the allocation of Revision 3, are in the pending
item ci_cpu_budget (signoff/pending), and the changes that cut the work are in the record of
design failures (CI runs). The flow's planted fault runs the whole flow again (doc/flow.md).

A deck that stops on a too-small time step is run again from the start at 0.8, 0.64, 0.5 and
0.25 of its cap in turn. Whether a deck stops depends on its step history more than on its cap
(doc/failures.md), so a slightly smaller cap usually runs. The bench prints the cap that ran as
`step_ps`.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells and the project's ASAP7 FinFET, capacitor, resistor and wire-load symbols |
| `spice/` | hand-written SPICE above the leaf cells, up to the core `ringinject` |
| `rtl/` | the logic, `ctrl` and its submodules |
| `flow/` | the OpenROAD flow configuration, constraints and timing script of `ctrl` |
| `benches/` | bench scripts and the logic harness for the loop deck |
| `ringinject/` | the ngspice runner and the measurement code |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests of the measurement code, the runner and the logic |
| `doc/` | block pages, the design review table and the record of design failures |
