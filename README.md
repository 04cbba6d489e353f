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
model or the RTL, as the source column says, and from the sign-off run of `bash .ci/run` on a clean clone of commit a143c06 unless
the run column names another (the DCO, injection, TDC, noise and outbuf rows still give the
figures of their named runs or of the run of commit 85575de). Rows that are not met or not built yet are listed in
`signoff/pending`, which CI prints. `make datasheet` gathers every row of a sign-off run into
doc/datasheet.md.

| figure | value | limit | source | run |
|---|---|---|---|---|
| DCO range, worst corners, with the multiphase block's idle loads and the held plates | fmin 3.044 GHz (ff 0 °C), fmax 4.885 GHz (ss 105 °C) | 3.2 and 4.8 GHz | schematic | dco bench, the clean-clone sign-off run of commit e2a55bc |
| least coarse-band overlap | 22.3 % (ss 0 °C) | at least 10 % | schematic | dco bench, the clean-clone sign-off run of commit e2a55bc |
| fine gain after the gain trim, worst of N = 13 to 19 | 0.945 to 1.047 of nominal | 0.8 to 1.2 | schematic | dco bench, every corner and temperature |
| injection lock range at N = 16, against the theory | 40.1 / 41.0 MHz (tt), 67.7 / 57.9 MHz (ss), 36.7 / 38.9 MHz (ff) | | schematic | dco bench, build/runs/multi_dco_* |
| multiphase lock range at N = 16, against five times the theory | 90.1 / 204.9 MHz (tt), 73.0 / 289.4 MHz (ss), 85.4 / 194.6 MHz (ff), 1.1 to 2.3 times the single-node range | | schematic | dco bench, build/runs/multi_dco_* |
| b at the set-point | 0.439 to 0.477 (N = 16), 0.496 (N = 13, tt), 0.436 (N = 19, tt) | 0.40 to 0.50 | schematic | injection bench, the clean-clone sign-off run of commit e2a55bc |
| multiphase injection: b and A at e*, power added | b 0.741 to 0.789, A 9.2 to 11.0 ps, 0.015 mW (tt) | | schematic | injection bench, build/runs/multi_inj_* |
| injection strength b across 3.5 ± 2.9 ps | 0.575 to 0.598, and 0.840 to 0.869 with multiphase injection (out of reach, pending) | at least 0.95 | schematic | injection bench, build/runs/multi_inj_* |
| TDC set-point against -3.5 ps, at the trim code | -0.01 (tt, d = 31), +0.15 (ss, d = 26), +0.18 ps (ff, d = 35); -0.24 and +0.36 ps at N = 19 and 13 (tt) | ±1.5 ps | schematic | tdc bench, build/runs/trim6_tdc_tt, _ss and _ff |
| TDC set-point untrimmed (d = 32), flop hysteresis | +0.46, +3.33, -1.08 ps; 0.10, 0.08, 0.12 ps | hysteresis under 0.5 ps | schematic | tdc bench, same runs |
| TDC trim step and range (six bits) | 0.41 to 0.52 ps, 25.6 to 33.0 ps | | schematic | tdc bench, same runs |
| dither span, N = 16 | 0.87 LSB (tt), 0.64 (ss), 0.96 (ff) | 7/8 LSB planned | schematic | tdc bench |
| trimmed set-point under 15 mV mismatch, mean + 3 sigma | 0.40 ps on seeds 1 to 20, 0.33 ps on seeds 21 to 40, every seed in range (worst seed at d = 62 of 63) | ±1.5 ps | schematic | mismatch bench, tt, build/runs/trim6_mm_tt and trim6_mm_tt_b |
| spur of the worst seed's A | -34.4 dBc (A = 4.72 ps) | at most -30 dBc | schematic | mismatch bench, tt, same run |
| FTL bandwidth | 3.88 to 5.30 MHz | 3 to 6 MHz | model | model bench at N = 13, 16, 19 and tt, ss, ff, the clean-clone sign-off run of commit e2a55bc |
| jitter-transfer peaking | 0.54 to 0.75 dB | at most 1.5 dB | model | same run |
| cold start, worst of 8 ring phases | 2.74 to 2.89 us (2.89 at tt, N = 19) | at most 4 us | model | same run |
| integrated jitter, 10 kHz to 100 MHz | 0.68 ps (estimate from ISF and .noise sensitivities; 0.84 ps rms deterministic wander quoted beside it) | at most 4.5 ps | schematic and loop equations | noise bench, tt |
| logic bench | 0 failures, cal_fail flagged, 0 unknowns after reset; trim cases end +0.03, -0.07, -0.10 ps from target at tt, ss, ff; KI within -1.3 to +2.1 % of K N / (16 D) | | RTL | logic bench, commit d9299d6 |
| loop locks (model settles, transistors hold lock) | 1 at tt, ss and ff | 1 | model and schematic | loop bench, the clean-clone sign-off run of commit e2a55bc (the same figures as runs build/runs/rc_tt, rc_ss and rc_ff of commit 3b973d2) |
| mean TDC code over the quiet dither period (lock window 1 to 2) | 1.5 (tt), 1.0 (ss), 1.125 (ff) | | schematic | same runs |
| reference spur, undisturbed dither period | -34.2 (tt), -36.2 (ss), -35.8 dBc (ff) | at most -30 dBc | schematic | same runs |
| power locked at 4.0 GHz | 0.35 mW (tt) | at most 12 mW | schematic | same runs |
| model against transistors, 12 ps phase step / six-code frequency step | 1.3 / 23.2 % (tt), 2.5 / 22.7 % (ss), 2.5 / 19.4 % (ff) (pending) | at most 20 % | model and schematic | same runs |
| quiet period against the fits: slip / boundary | -0.01 / not printed (tt), -0.09 / +0.27 ps (ss), +0.07 / +0.63 ps (ff) (boundary pending) | 0.1 ps a cycle / 0.5 ps | model and schematic | same runs |
| ring period drift 5 to 20 ns after a band change, worst band | 0.29 (tt), 0.85 (ss), 0.18 ps (ff) a reference cycle (pending) | at most 0.1 ps | schematic | dco bench, the clean-clone sign-off run of commit e2a55bc |
| logic through the stock OpenROAD flow, worst of slow and fast, 5 % derate | period 4.0 ns, setup slack +0.187 ns (slow), hold slack +0.021 ns (fast), 0 routing violations | 4.0 ns, at least 0, at least 0, 0 | layout | flow bench, commit 6244c66, run build/runs/flow_fllnear (doc/flow.md) |
| logic size and power | 14798 cells, 1638 um², 1.42 mW (fast corner) | | layout | same |
| analog core area, estimate before layout | 541 um², of which the multiphase block 308 um² and the DCO 169 um² | | schematic | `python -m ringinject.area` on commit a9b7e97 (the datasheet's Area section) |
| output edge, far end of the stub | 6.9 to 16.5 ps | at most 25 ps | schematic | outbuf bench |
| output duty-cycle error, far end | 0.01 to 0.11 % | at most 3 % | schematic | outbuf bench |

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
writes doc/wireload.md, with every figure and the margin of every row before and after (schematic;
injection runs from commit cc452aa, whose injector is unchanged since, and TDC runs from commit
ec9f2bc). No row is lost. The smallest margins left are the pulse width at ss (53.6 ps against
55 ps, 7.0 ps of margin before) and b at the set-point at N = 19, tt (0.424 against 0.40). The
trimmed TDC set-point stays within 0.13 ps of e*, and its trim code moves by up to 6 steps at ss.
With the earlier TDC flop the doubled wire load made flops 0 and 1 read 1 at every e at tt and ff
(doc/failures.md).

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
corners, doc/flow.md), `make loop-multi` (CI's run in lock on transistors at tt with multiphase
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

`make test` prints the CPU seconds of every bench run and their sum. The sign-off run of commit
a143c06 took 259.5 CPU minutes and 52 minutes on 8 cores, with a release run of the same tree
beside it for most of that time, so its figures read high. That is over the 150-minute budget
and the 30-minute aim. The flow bench takes 30 minutes of it and its planted fault 29 more,
because each runs the whole stock flow, most of it detailed routing (doc/flow.md). The loop bench
took 68 minutes (1313, 1302 and 1470 s at tt, ss and ff, all at 3.2 ps), the model bench 37 over
its nine runs, the DCO bench 27, the TDC bench 24, the divider bench 12, the injection bench 9,
the mismatch bench 8.7, the noise bench 2.4 and the three injection and logic faults 17. The
run of commit 85575de, before the flow and the multiphase block, took 138 CPU minutes and about
32 minutes.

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
