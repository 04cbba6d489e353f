# DCO

The DCO is a five-stage inverter ring on a virtual supply (vring) behind a PMOS header. Stage i
drives the next node, so p1 follows p5 inverted. Every node carries the same 6-bit binary bank of
ideal capacitors behind NMOS switches (the coarse code c[5:0]) and a fixed FinFET gate load. A 7-bit
binary bank of NMOS gate loads on p2 to p5 gives the fine code f[6:0]. Raising either code adds
load and lowers the frequency. At tt and 25 C the schematic tunes from 2.02 to 6.49 GHz, and
4.0 GHz lies at c = 18 with f = 39.

The netlist is spice/dco.sp, built from three leaf cells: dco_header, dco_stage (used five times)
and dco_fine. It contains 80 FinFETs, 30 ideal capacitors and 50 wire loads.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | the DCO supply, which the bench measures as DCO power |
| en | in | high runs the ring, low turns the header off and stops it within one period |
| c5 .. c0 | in | coarse code, high closes a switch and adds capacitance |
| f6 .. f0 | in | fine code, high adds gate load |
| p1 .. p5 | inout | ring nodes, p1 is the injected node |

The codes and en are meant to come from kit buffers (HB1xp67_ASAP7_75t_R), which is how the bench
drives them. The ring nodes swing from vss to vring, about 0.63 V at tt and 4 GHz, so a load powered
from vdd sees a high level about 70 mV short of the rail.

## Sizes and reasons

| part | size | reason |
|---|---|---|
| ring inverter | 16 + 16 fins, lvt, 20 nm | The other blocks were planned against a 16-fin stage. A 40 nm ring slows 3 % more at ss (below), and injection removes most of the close-in noise that a longer channel would lower. |
| header | 32 fins, 2 + 2 fin inverter on en | Twice a ring PMOS, so vring sits about 70 mV below vdd at 4 GHz. |
| fixed load | 93 + 93 fin NMOS and PMOS gate loads on each node | Sets the top band at 6.49 GHz. A gate load slows with the ss corner as the ring does, so the top band at ss 105 C keeps 0.76 of its tt value against 0.62 with an ideal capacitor. |
| coarse caps | 0.621, 1.113, 2.098, 4.062, 7.983, 15.821 fF per node | Each switch node carries a 0.15 fF wire load in series with its capacitor, which weakens a small bit more than a large one. The values were set from measured steps so that every carry step matches an LSB step. |
| coarse switches | 1, 2, 4, 8, 16, 32 fins | One device a bit, with the same on-resistance times capacitance for every bit. |
| fine loads | 1 to 32 fin NMOS gate loads at 38 nm, bits 1 to 6 split in halves on adjacent nodes | The 38 nm length sets Kfine at about 1.4 MHz a code near 4 GHz. Adjacent nodes move in nearly opposite directions, so the halves cancel most of the charge that the ring pushes into the bit line. |
| fine drivers | 1, 1, 1, 2, 4, 8, 16 fin inverters | A local inverter holds each bit line (fb) firmly, so large bits lose no more of their load than small ones, and a code change takes effect within two ring periods. |

No fine load sits on p1, so the p5 to p1 stage that the TDC replica copies does not change with the
fine code. Bit 6 sits on p2 and p3, and bits 0 to 5 on p4 and p5, which leaves 32, 32, 32 and 31
load fins on p2 to p5.

## Tuning figures

The figures below come from the schematic, each from one run of benches/dco.py at its corner and
temperature, with the run folder build/runs/dco_CORNER_TEMP (for example build/runs/dco_ss_105).
Each folder holds the bench output (bench.out) and the tuning table (tuning.csv). These runs swept
every band with a 1 ps step, which is the bench's `--all-bands` sweep at a finer step. The bench as it
runs now (carry pairs, 4 ps sweep step) gives the same figures at ss 105 C to the digits of the
table except fmax, which reads 4.921 GHz (see Running the bench).

| corner | temp (C) | fmin (GHz) | fmax (GHz) | least overlap (%) | Kfine (MHz/code) | fine span (coarse steps) | power at 4 GHz (mW) | codes for 4.0 GHz (c, f) |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.018 | 6.486 | 52.4 | 1.40 | 2.06 | 0.203 | 18, 39 |
| tt | 0 | 2.067 | 6.666 | 52.5 | 1.37 | 2.06 | 0.208 | 19, 53 |
| tt | 105 | 1.908 | 6.051 | 52.5 | 1.47 | 2.01 | 0.194 | 15, 46 |
| ss | 0 | 1.364 | 5.431 | 22.4 | 1.42 | 1.27 | 0.137 | 7, 102 |
| ss | 105 | 1.264 | 4.933 | 22.8 | 1.52 | 1.34 | 0.127 | 5, 44 |
| ff | 0 | 3.056 | 7.829 | 73.2 | 1.43 | 3.56 | 0.309 | 39, 73 |
| ff | 105 | 2.813 | 7.123 | 72.8 | 1.51 | 3.48 | 0.289 | 32, 78 |

The range rows bind at ff 0 C (fmin 3.056 GHz against 3.2 GHz) and ss 105 C (fmax 4.933 GHz
against 4.8 GHz). Overlap binds at ss, where the coarse capacitors grow by cap_scale while the gate
loads shrink. Overlap is the part of the lower band's fine span that the band above it also
reaches, as a share of that span, and the table gives the least value over all 63 pairs.

The fine steps were checked at every carry (codes 0 to 4, 7/8, 15/16, 31 to 33, 63 to 65, 95/96
and 126/127). Every step lies within 99 to 105 % of the mean step at tt 25 C (band 18), ss 0 C
(band 7) and ff 0 C (band 39), so the fine code is monotonic. The coarse steps lie within 0.94 to
1.04 of their neighbours at every corner (from tuning.csv). These runs are
build/runs/dco_explore/finednl.py with output in build/runs/dco_explore/fd_fin_*.txt.

With the ring at tt and 4 GHz (build/runs/dco_explore/checks.py, chk_tt_25), the ring stops within
0.11 ns of en falling and restarts on its own with a steady period from the first edge after en
rises. The ring nodes have a duty cycle of 48.1 to 48.5 % at vdd/2, and a change of f6 reaches
its new period within two ring periods of the source edge. A carry of the fine code from 63 to 64 advances the edge
train once by about 2 ps because the kit buffers switch the bits at slightly different times. An
ordinary one-code step moves it by 0.2 ps (build/runs/dco_explore/glitch.py, gl_tt_25fin).

![tuning curves at tt](img/dco_tuning_tt.png)

The picture was made with `.venv/bin/python benches/dco.py --corner tt --run-dir
build/runs/dco_tt_25 --plot`.

## Ring runs before sizing

These runs were made before the banks were sized, on a bare ring of 16-fin lvt inverters with an
ideal capacitor of 20, 40 or 80 fF times cap_scale on each node (schematic,
build/runs/dco_explore/ring_corners.py, logs in build/runs/dco_explore/rc_CORNER_TEMP).

| corner | vdd (V) | cap_scale | temp (C) | 20 fF (GHz) | 40 fF (GHz) | 80 fF (GHz) |
|---|---|---|---|---|---|---|
| tt | 0.70 | 1.0 | 0 | 4.711 | 2.495 | 1.286 |
| tt | 0.70 | 1.0 | 25 | 4.604 | 2.439 | 1.257 |
| tt | 0.70 | 1.0 | 105 | 4.363 | 2.314 | 1.193 |
| ss | 0.665 | 1.2 | 0 | 2.955 | 1.542 | 0.789 |
| ss | 0.665 | 1.2 | 25 | 2.887 | 1.508 | 0.771 |
| ss | 0.665 | 1.2 | 105 | 2.748 | 1.436 | 0.735 |
| ff | 0.735 | 0.8 | 0 | 7.583 | 4.115 | 2.149 |
| ff | 0.735 | 0.8 | 25 | 7.410 | 4.023 | 2.101 |
| ff | 0.735 | 0.8 | 105 | 7.000 | 3.803 | 1.987 |

A capacitor-loaded ring at ss 105 C runs at 0.58 to 0.60 of its tt value and at ff 0 C at 1.65
to 1.71 times it. Hot is slower at every corner. With a load of transistors alone (10 fF unscaled,
build/runs/dco_explore/ring_length.txt) the ss 105 C ratio is 0.712 at 20 nm, 0.690 at 40 nm and
0.705 with the header. A model of the DCO with a fixed load of 8 fF ideal per node keeps 0.623 of
its top band at ss 105 C, and one with 80 + 80 fin gate loads keeps 0.758
(build/runs/dco_explore/fixed_load.txt). The top band is therefore set by gate loads, and the low
end by the capacitors, which gives 3.06 GHz at ff 0 C from 2.02 GHz at tt.

## Running the bench

Run the bench from the project folder, one corner at a time.

    .venv/bin/python benches/dco.py --corner ss --temp 105 --run-dir build/runs/dco_ss_105

The bench probes the top band (c = 0, f = 0) and the bottom band (c = 63, f = 127) to size its
runs. It then runs the 20 bands of the carry pairs (below) at fine 0 and 127, each transient about
five predicted periods long and measured over its last three. The bottom probe is used as its own
sweep point because it ran the same codes with a longer lead-in. Next it brackets the band for
4.0 GHz with a few more bands, runs the neighbours of that band at fine 0 for the coarse step, and
runs three longer transients (11.5 periods, measured over the last eight) around the 4.0 GHz code
for Kfine (over 16 codes) and the supply power. It fails if any run fails or does not oscillate,
or if the measured bands do not bracket 4.0 GHz.

Add `--all-bands` to sweep every band at both fine ends (128 runs) in place of the carry pairs.
Add `--plot` to write doc/img/dco_tuning_tt.png, together with `--all-bands` so that the curves
hold every band. The module constant CELLS lists the leaf cells that the bench needs.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency over all codes |
| overlap_pct | least overlap of adjacent bands |
| kfine_mhz | fine gain near 4.0 GHz, from codes 8 below to 8 above the 4.0 GHz code |
| power_4g_mw | mean power from vdd at the codes nearest 4.0 GHz |
| band_4g, fine_4g | the codes for 4.0 GHz |
| fine_span_steps | fine span over the mean coarse step at that band |

The run folder also receives tuning.csv with the frequencies of every band that was run and the
overlap of every pair of which both bands were run.

### Swept bands

A step of the coarse code from c to c + 1 clears the trailing ones of c and sets the bit above
them. The coarse step, and with it the overlap of the pair, therefore depends on which bits flip
(the carry class, 0 to 5 trailing ones) and on the frequency of the band. Every bit is one switch
with its own capacitor, so within a class the same capacitors switch at every pair, and the
overlap changes slowly and smoothly with the band frequency. The least overlap of a class is then
found at its lowest or highest pair, and the bench runs exactly these 11 of the 63 pairs.

| trailing ones of c | pairs (c, c + 1) that are run | pairs in the class |
|---|---|---|
| 0 | 0/1, 62/63 | 32 |
| 1 | 1/2, 61/62 | 16 |
| 2 | 3/4, 59/60 | 8 |
| 3 | 7/8, 55/56 | 4 |
| 4 | 15/16, 47/48 | 2 |
| 5 | 31/32 | 1 |

Either code only adds load, so fmax is found at c = 0, f = 0 and fmin at c = 63, f = 127, and
both lie in this set.

The subset was checked against a full sweep at ss 105 C (`--all-bands`, 4 ps sweep step, run
folder build/runs/dco_cpu/all_bands, schematic). Both find the least overlap of 22.76 % at the
pair 15/16, and every other figure that comes from the sweep (fmin, fmax, the codes for 4.0 GHz and
the fine span) is the same in both. The full sweep at a 1 ps step (build/runs/dco_cpu/before) also
finds its least overlap, 22.77 %, at the pair 15/16. Within every class but one, the least
overlap of the full sweep lies at an end of the class. In the class with two trailing ones, the
pair 35/36 (26.23 %) lies 0.03 points below the end pair 59/60 (26.26 %) and 3.5 points above the
least overlap of all pairs. Run `--all-bands` at a corner to record the full curves when the coarse
bank changes.

The band for 4.0 GHz is the band whose fine span holds 4.0 GHz nearest its middle. The position of
4.0 GHz in a band's span falls as the band rises, so the bench interpolates between the two
measured bands that straddle the middle of the span and runs the two bands around the estimate
until two adjacent bands straddle it. At ss 105 C that took one more band (c = 5), and c = 6 at
fine 0 for the coarse step.

### Step caps and run time

| runs | step cap | difference against a 1 ps step at ss 105 C |
|---|---|---|
| probes, sweep and bracketing | 4 ps, and at most a fiftieth of the predicted period | periods longer by 0.11 to 0.50 ps (0.014 to 0.25 %) over all 128 sweep runs, fmax 4.921 against 4.933 GHz, least overlap 22.76 against 22.77 % |
| the two Kfine runs (8 codes below and above) | 2 ps | both periods longer by 0.07 ps, kfine_mhz 1.5235 against 1.5244 |
| the run at the 4.0 GHz code (power, fine_4g) | 1 ps | kept, because a 2 ps step lengthens the period by 0.07 ps, which is 0.8 of a fine code and moves fine_4g from 44 to 43, and a 4 ps step by 0.36 ps |

The longer periods lower fmax by 0.25 % at ss 105 C, which is on the safe side of its limit. The
other corners were not rerun. The 4 ps step also moves the estimate of the 4.0 GHz code, around
which the Kfine runs are placed, from 47 to 43 at ss 105 C. The code found from the detail runs is
44 in both cases, and kfine_mhz reads 1.5235 against 1.5182 MHz because its 16 codes are now
centred nearer that code. The supply power is integrated from the first to the last measured edge,
with the current interpolated at both edges, which raised power_4g_mw by 0.06 % on the same run.

The comparison runs are build/runs/dco_cpu/before (the bench with every band and a 1 ps step),
build/runs/dco_cpu/all_bands and build/runs/dco_cpu/steps (the three detail runs at 1, 2 and 4 ps),
all at ss 105 C from the schematic.

The CPU time of one bench run at ss 105 C, the slowest corner, was measured with `/usr/bin/time -f
"%U user %S sys %e wall"` around the bench command, which counts the ngspice processes. Other jobs
shared the 8-core machine during every measurement (load average 3 to 7), so a run on an idle
machine takes less.

| sweep | transients | CPU (s) | run folder |
|---|---|---|---|
| carry pairs (default) | 47 | 181, 206 and 203 in three runs | build/runs/dco_cpu |
| every band (`--all-bands`, detail runs all at 1 ps) | 132 | 592 | build/runs/dco_cpu/all_bands |
| every band at a 1 ps step (the bench before the step caps) | 133 | 2073 | build/runs/dco_cpu/before |

The bench loads the ring nodes with stand-ins for the blocks on them: a 24-fin NMOS drain with its
gate low on p1, a 2 + 2 fin inverter on p2 and 4 + 4 fin inverters on p3 to p5, each on its own
supply. The kit buffers run on a supply of their own too.

Every transient starts from an initial condition (uic) with one ring node out of step. An
operating point of a deck with the kit buffers falls back on gmin stepping, and the gate loads of
this DCO then leave internal nodes that are singular in DC. A bench that includes the DCO should
therefore start the ring the same way.

## Limits

The coarse capacitors are sized against a wire load of 0.15 fF on each switch node. That load
weakens the bits that share it unevenly, so the values hold only for the wire load they were
sized with. With the wire loads doubled (cwire = 0.3 fF) the bank loses about one LSB at the
c = 31 to 32 carry, and the least overlap at ss falls to -48 % (a gap). The top band at ss 105 C
also drops to 4.56 GHz because every open switch node adds its wire load to the ring
(build/runs/dco_wire_ss_0 and dco_wire_ss_105, made by build/runs/dco_explore/wireload.py). A
layout must resize the coarse capacitors from the extracted switch-node load, or build the bank
from unit cells.
