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

Every figure below comes from the schematic (no layout exists), from the run named beside it.
The sign-off run is `bash .ci/run` on a clean clone of commit 166e3b1.
Rows that are not met or not built yet are listed in `signoff/pending`, which CI prints.

| figure | value | limit | run |
|---|---|---|---|
| closed loop locks (all blocks transistors, logic in XSPICE) | 1 at tt, ss and ff (28, 26 and 21 cycles in the lock window at the end) | 1 | loop bench at each corner, sign-off run |
| settling from the first pulse (phase error 27.7 ps, fine code 3 slow) | 48 ns | | loop bench, tt, sign-off run |
| reference spur | -35.5 dBc (tt), -33.1 dBc (ss), -38.1 dBc (ff) | at most -30 dBc | loop bench at each corner, sign-off run |
| power locked at 4.0 GHz, tt | 0.33 mW | at most 12 mW | loop bench, tt, sign-off run |
| timing error e in lock (least, greatest) | -5.8 and -1.4 ps | | loop bench, tt, sign-off run |
| CPU time of the transistor loop deck | 11.1 s a simulated ns (4 ps step cap, eight jobs running) | | loop bench, tt, sign-off run |
| DCO range, worst corners | fmin 3.053 GHz (ff 0 °C), fmax 4.921 GHz (ss 105 °C) | 3.2 and 4.8 GHz | dco bench, sign-off run |
| least coarse-band overlap | 22.4 % (ss 0 °C) | at least 10 % | dco bench, sign-off run |
| fine gain near 4.0 GHz | 1.38 to 1.52 MHz a code | | dco bench, every corner and temperature, sign-off run |
| injection pulse width | 37.4 to 48.1 ps | 35 to 55 ps | injection bench, tt, ss and ff, sign-off run |
| Dtau1 | 38.5 to 60.7 ps | at least 12 ps | injection bench, tt, ss and ff, sign-off run |
| injection strength b | 0.57 to 0.60 (unmet, pending) | at least 0.95 | injection bench, tt, ss and ff, sign-off run |
| output edge, far end of the stub | 6.9 to 16.5 ps | at most 25 ps | outbuf bench, tt, ss, ff, sign-off run |
| output duty cycle, far end | 49.98 to 50.11 % | 50 ± 3 % | outbuf bench, tt, ss, ff, sign-off run |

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

Other targets: `make setup`, `make netlists`, `make rtl`, `make logic`, `make model CORNER=tt`, `make bench BENCH=tdc CORNER=ss`, `make dco-bench CORNER=ss` and `make dco-sweep CORNER=ss TEMP=105`, which sweeps all 64 bands where CI sweeps the carry pairs (see doc/dco.md).

## CPU time and the loop bench

The transistor loop deck holds 775 FinFETs: 533 in the IP's own blocks, 140 in the kit cells
that stand for the logic's drivers and inputs, and 102 in the reference driver, the clock-tree
stub's loads and the enable tie. On this machine an ASAP7 device costs about 10 us a Newton
iteration when one job runs and about 18 us when eight run side by side, as they do in CI.

| step cap | CPU a simulated ns, one job | same, eight jobs (CI) | run |
|---|---|---|---|
| 1 ps | 24 s | 36 s | first ns of the ss loop deck, by hand, and the ss loop in a sign-off run |
| 2 ps | 15 s | | first ns of the ss loop deck, by hand |
| 4 ps | 7.5 s | 11.8 s | first ns of the ss loop deck, by hand, and `cpu_s_per_ns` of the loop bench at tt |

At a 1 ps step a settling run of 50 reference cycles would take about 2 hours in CI. The time
step is capped by tmax almost everywhere, so the loop bench runs with a 4 ps cap (about 60 points
a ring period). Against a 1 ps cap this moved the period of a free-running ring by 0.05 %
(0.21 ps in 414 ps, core at ss), which the FTL absorbs like any other frequency offset. A run
that stops on a too-small time step is run again from the start with the cap halved, which the
loop deck at ff needs (it stops 20 ps after the pulse at 21.1 ns with a 4 ps cap), and the bench
prints the cap that ran as `step_ps`. The logic writes its presets and the start on a bus clock
of the harness's own, so the run spends no reference cycles on register writes, and the settling
run is 173 ns long (43 reference cycles, 36 of them tracking). With 28 tracking cycles the ff
run ended with only 13 cycles in the lock window, because its first readings after the restart
were saturated fast and the FTL first moved the wrong way for a few cycles. The run takes about
33 minutes at tt and ss under CI's load and about 21 minutes alone, and the bench as a whole,
with its six free-running runs that find the band and fine gain, about 36 minutes. At ff the
stopped run and the 2 ps rerun take about an hour, and the whole `.ci/run` took 61 minutes. Every corner is over the specification's
30-minute line, where it lets two shorter runs stand in. CI's loop bench now runs those two: the
model's settling run, fitted at the corner, and a transistor run started in lock with a phase and
a frequency step. `make loop CORNER=tt` still runs the full settling run (`--at full=1`). The
two-run bench had not been run to the end when it landed, so `loop_two_runs` and
`model_agreement` stay on `signoff/pending`.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells and the project's ASAP7 FinFET, capacitor, resistor and wire-load symbols |
| `spice/` | hand-written SPICE above the leaf cells, up to the core `ringinject` |
| `rtl/` | the logic, `ctrl` and its submodules |
| `benches/` | bench scripts and the logic harness for the loop deck |
| `ringinject/` | the ngspice runner and the measurement code |
| `signoff/` | the locked limits, the configuration and the pending list |
| `tests/` | pytest tests of the measurement code, the runner and the logic |
| `doc/` | block pages, the design review table and the record of design failures |
