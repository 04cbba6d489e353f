# Injection: pulse_gen and inj_nmos

Each rising edge of the 250 MHz reference makes one pulse of about 1.7 ring stage delays (43 ps
at 4.0 GHz) on the gate of inj_nmos, a single NMOS whose drain is placed on p1 of the DCO. The pulse pulls p1 down and
so moves the ring's next falling edge on p1 earlier by an amount that depends on the timing
error e. pulse_gen also drives pulse_copy, the TDC start, which rises with the pulse and stays
high while ref is high. The pulse is made only while inj_en is set. pulse_copy runs in every
reference cycle.

## Ports

| cell | port | direction | description |
|---|---|---|---|
| pulse_gen | vdd, vss | supply | |
| pulse_gen | ref | in | reference clock, from a kit buffer |
| pulse_gen | inj_en | in | injection enable from ctrl, changes after a falling edge of ref |
| pulse_gen | c5 .. c0 | in | the DCO's coarse code, which sets the replica stages' delay |
| pulse_gen | pulse | out | injection pulse, drives the gate of inj_nmos |
| pulse_gen | pulse_copy | out | TDC start and clock of the divider reset release |
| inj_nmos | vdd, vss | supply | vdd is not used |
| inj_nmos | gate | in | the pulse |
| inj_nmos | node | inout | p1 of the DCO |

## Design

The pulse is the NAND3 of ref, stop and the latched enable, inverted by a driver that is sized
for the inj_nmos gate. stop is ref delayed by copies of the ring's own stage and then inverted,
so the pulse starts when ref rises and ends when stop falls. The copies are dco_stage cells on
the ring's coarse code c5..c0, supplied by a dco_header of their own (vrep). ref drives the first
copy, whose output rep1 falls, and rep1 drives the second, whose output rep2 rises and turns the
stop inverter. A third copy loads rep2 as the next stage loads a ring node, so each replica node
carries the fixed load, the coarse bank and the next stage's gate of a ring node. The fine bank
and the ring's outside loads are not copied.

The ring is tuned to N x 250 MHz at every corner, so at the same coarse code the replica's stage
delay stays close to the ring's over process, supply, temperature and passives, and the width
follows the ring's stage delay. It is about 1.7 stage delays (43 ps at N = 16, where a stage
takes 25 ps), and at tt it runs from about 38 ps at N = 19 to about 52 ps at N = 13. It is less than two because
ref reaches the first copy with the sharp edge of its kit buffer, and because the stop inverter
is skewed to switch early. The skew sets the centre of the window: at tt and N = 16 a 2 + 2-fin
inverter gave 47.7 ps, 4 + 1 fins gave 41.7 ps and the 3 + 1 fins used give 43.3 ps (trial runs
of the enable sequence on an idle node, build/runs/pw_trials/t0_tt, t1_tt and t3_tt, schematic).

The replica has its own header, so that its switching current never loads vring while the pulse
is on p1. That header carries no current between pulses, so vrep starts every pulse at vdd rather than
about 70 mV below it as vring does. The skew of the stop inverter was set with this difference
in place.

Two earlier designs set the width with devices that do not track the ring. An inverter chain
varied by a ratio of 1.64 between ss at 105 C and ff at 0 C. An ideal resistor R1 into a 64-fin
gate load held the locked corners, but R1 follows res_scale while the gate load follows the
transistors, and over the corner crossings the width spread from 33.05 to 53.37 ps, wider than the
20 ps window.

The enable is held by a latch that is open while ref is low and closed while ref is high. A
pulse is only made while ref is high, so the enable can never change during a pulse, and no
runt pulse is made. A latch is used instead of a flop because ctrl changes inj_en just after
the same falling edge, and a flop clocked on that edge would race ctrl's own clock-to-output
delay. The latch also needs half the devices.

pulse_copy comes from a copy of the NAND3 with its stop and enable inputs tied high, with the
same stack and the same drain load, followed by an output inverter sized for the TDC start and
the release flop. It therefore rises with the pulse at every corner and falls shortly after
ref falls.

inj_nmos is one nmos_slvt device of 24 fins. The slvt device starts to conduct before its gate
reaches vdd/2 and gives the most current for its drain load on p1.

| device | size | reason |
|---|---|---|
| Xheader | dco_header, en tied to vdd | supplies the replica alone |
| Xfirst, Xsecond | dco_stage on c5..c0 | the replica stages that time the pulse |
| Xload | dco_stage on c5..c0 | loads rep2 as a ring node is loaded |
| Nstop_n, Nstop_p | 3 and 1 fins | skewed so that stop falls early on the rise of rep2 |
| NAND3 stack (Ngate_*_n) | 4 fins | ref on top, so the pulse starts without charging an internal node |
| Ngate_stop_p | 4 fins | ends the pulse |
| Ndrive_p, Ndrive_n | 6 and 4 fins | rise and fall into the 24-fin gate |
| copy stack and Ncopy_ref_p | 4 and 6 fins | equal to the NAND3 stack and its three pull-ups |
| Ncopy_drive_p, Ncopy_drive_n | 5 and 3 fins | pulse_copy rises with the pulse into its load |
| latch, reference inverter | 1 fin | minimum |
| Ninject | 24 fins | see the injection strength below |

pulse_gen holds 95 transistors (29 of its own and the header's, 66 in the three stage copies),
18 capacitors and 36 hold resistors, all of them inside the copies. inj_nmos loads p1 with the
drain of 24 slvt fins. The schematic instantiates the two ring cells through the symbols
cells/dco_stage.sym and cells/dco_header.sym, which netlist as instances, so every deck that
holds pulse_gen must also hold the dco_stage and dco_header netlists.

## Timing rules

| rule | value |
|---|---|
| inj_en stable at the pulse_gen input | from 25 ps before ref rises until ref falls |
| delay from ref to the pulse, both at vdd/2 | 9.4 ps (ff) to 15.6 ps (ss) |
| pulse_copy load the copy path is matched to | one retime_ff clock input and a 4+4-fin lvt inverter |

ctrl meets the first rule by changing inj_en just after a falling edge of ref, about 2 ns before
the next rising edge. With R1 the delay from ref was 7.4 to 11.9 ps. It grew because ref now
drives the 32-fin input of the first replica stage (enable runs of build/runs/pw_inj_ff and
pw_inj_ss). If the TDC start input differs from the stand-in above, you should resize
Ncopy_drive_p so that pulse_copy_offset_ps returns to within 0.5 ps.

## Testbench

Run the testbench at a corner and temperature as follows.

```
.venv/bin/python benches/injection.py --corner tt [--temp 105] [--run-dir build/runs/inj_tt]
```

The testbench drives ref from a PULSE source with 15 ps edges through a BUFx4_ASAP7_75t_R and
inj_en through an HB1xp67_ASAP7_75t_R. p1 of the DCO carries inj_nmos, and p2 to p5 carry
stand-ins for the window clock, outbuf, divider and TDC replica inputs and the multiphase
injectors (see Multiphase injection for the default mode's stand-in). pulse_copy is loaded
by a retime_ff clock input and a stand-in for the first TDC tap. The DCO codes also pass
through HB1xp67 buffers. The testbench works through these steps:

1. It tunes the DCO to 4.0 GHz (N = 16). A free run of 1.6 ns at the start codes and one 8
   coarse codes away give the coarse slope, the band nearest the target is run if it is a new
   one, and a fine probe of 32 codes sets the fine code.
2. It continues the fine probe for another 2.4 ns at the final fine code and keeps the final
   node voltages. The nodes behind the off switches of the coarse bank settle slowly, so they
   get 4 ns at their code, and every later run starts from this state. inj_en is already high
   here, as in every injection run.
3. It runs the enable sequence on an idle drain. inj_en rises while ref is high and falls in
   the middle of the next pulse, which must give exactly one whole pulse, with pulse_copy on
   every edge. Two more runs change inj_en 25 ps before a ref edge and must give a whole
   pulse or none. These decks have no ring, so the tuned coarse code comes through kit buffers
   and the replica stages run on the ring's band.
4. It runs the ring once without a pulse (the schedule run), and then once for every aimed
   timing error with one pulse. Four pulses are aimed about the set-point (see the next
   section), then two at 0.6 and 6.4 ps for injection_strength.
5. It searches for the largest advance. The aims 100, 80, 60, 40 and 20 ps are run from the
   top down until one pairs with a positive advance, and the step is then halved twice about
   the best point (±10 ps, then ±5 ps in e). An aim within 0.1 ps of one already run reuses
   that run. A pulse that lands while p1 is still rising disturbs more than the next falling
   edge and reads as a large negative advance (-80 ps at e = 100 ps and -59 ps at e = 80 ps at
   ss, run build/runs/injection_final_ss), so the scan goes on below such an aim.
6. At tt only, it retunes the ring to 3.25 and 4.75 GHz (N = 13 and 19) from the coarse slope
   of step 1, and repeats the settling, the schedule and the four aims about the set-point.

Note that .ic cannot set the internal drain and thermal nodes of the BSIM-CMG devices (ngspice
warns of an IC on a non-existent node and starts them at 0 V), so the ring nodes jump by up to
0.3 V at every restart. The schedule run and every injection run start from the same state and
share the jump, and edges in the first 100 ps are skipped. A restart from a state taken in the
middle of the schedule did not continue the schedule's edges, so it is not used.

The pulse is aimed at the first natural p1 fall more than 100 ps plus 2.25 periods after the
restart. This leaves at least one free cycle before a pulse that comes half a period early,
and the p5 to p1 delay that sets e is already within 0.005 ps of its settled value in the
first cycle after the restart. The testbench exits non-zero when a simulation fails, the
enable sequence goes wrong or the fit about the set-point has too few points.

The search relies on the shape of A(e). In every scan recorded here, A(e) rises with e up to
the point where the pulse starts to disturb the rising edge, so the highest aim with a positive
advance gives the largest advance of the scan. If A(e) ever fell with e, the search could only
report a smaller dtau1, so it cannot turn a failing design into a passing one.

The figures are defined as follows. All times are crossings of vdd/2.

| figure | definition |
|---|---|
| e | t_nat - t0, where t0 is the rise of pulse at the inj_nmos gate. t_nat is a rise of p5 plus D, the median delay from a p5 rise to the next p1 fall over the free cycles of the same run before the pulse, taking the p5 rise that puts t_nat nearest t0 (ringinject.measure.injection_errors). |
| advance A(e) | the mean, over the p1 falls from 1.5 to 3.4 periods after t0, of the time of the matching fall in the schedule run minus the time of the fall in the injection run |
| b_setpoint | slope of the least-squares line through A(e) of every run with e within e* ± 2.9 ps, e* = -3.5 ps, at N = 16 |
| a_setpoint_ps | value of the same line at e* |
| b_setpoint_n13, b_setpoint_n19 | b_setpoint at N = 13 and 19, printed at tt only |
| injection_strength | (A(e2) - A(e1)) / (e2 - e1), with e1 and e2 aimed at 0.6 and 6.4 ps |
| pulse_ps | fall minus rise of pulse at the inj_nmos gate, in the run nearest e* |
| pulse_copy_offset_ps | rise of pulse_copy minus t0, in the run nearest e*, positive when pulse_copy is late |
| dtau1_ps | the largest advance over every run at N = 16. A run counts only when e can be paired and the ring returns to one edge a period. |
| pulse_gen_power_mw | mean power from the pulse_gen supply over one reference period holding one pulse, in the enable sequence |

## Injection strength at the set-point

The loop holds e on the boundary between TDC codes 1 and 2, which the start-delay trim places
at e* = -3.5 ps at every corner and divide ratio. The loop's gain acts as g/b, so KI is designed
for the slope b of A(e) there, and b must lie within 0.40 to 0.50.

The testbench aims four pulses at e* - 2.6, e* - 0.87, e* + 0.87 and e* + 2.6 ps. The first of
them is repeated, with the pulse latency corrected by its miss, until it lands within 0.3 ps.
Every run whose e lies within e* ± 2.9 ps is a point of the least-squares line
A(e) = a_setpoint + b_setpoint (e - e*), so a missed first aim that still lands in the window
adds a fifth point. The fit needs at least 3 points that span at least 2.9 ps, or the
testbench fails. The aims sit 0.3 ps inside the window so that a run which misses its aim by
the aim tolerance still counts.

injection_strength, which the own row of at least 0.95 reads, keeps its earlier definition,
the secant of A(e) across 3.5 ± 2.9 ps. A(e) is steeper there than at the set-point, so it
gives the highest b that this injector reaches, and the loop never runs at that point.

| corner | N | b_setpoint | points in the fit | a_setpoint_ps | injection_strength | run |
|---|---|---|---|---|---|---|
| tt | 16 | 0.466 | 5 | 4.75 | 0.589 | build/runs/pw_inj_tt |
| tt | 13 | 0.496 | 4 | 6.38 | | build/runs/pw_inj_tt |
| tt | 19 | 0.438 | 4 | 3.70 | | build/runs/pw_inj_tt |
| ss | 16 | 0.439 | 5 | 4.42 | 0.567 | build/runs/pw_inj_ss |
| ff | 16 | 0.473 | 4 | 4.88 | 0.592 | build/runs/pw_inj_ff |

All of these come from the schematic, with junctions on every FinFET, the later injectors of
the multiphase mode on p2 to p5 and the mode off (signoff sim runs of the injection bench). Before
the junctions and the replica stages, b was 0.464, 0.497 and 0.431 at tt and N = 16, 13 and 19,
0.435 at ss and 0.474 at ff (build/runs/multi_inj_tt, multi_inj_ss and multi_inj_ff, main
branch). Note that b at N = 13 is at the top of the range, and it
is measured at tt only, so the model should take b for each ratio from this table rather than
one value for all.

## Results

The figures below come from the schematic, from the runs named. The corners run at their own
temperatures (tt 25 °C, ss 105 °C, ff 0 °C).

| corner | pulse_ps | pulse_copy_offset_ps | dtau1_ps | power (mW) | CPU (s) | run |
|---|---|---|---|---|---|---|
| tt | 43.63 | 0.05 | 43.7 | 0.0102 | 397 | build/runs/pw_inj_tt |
| ss | 44.39 | 0.47 | 50.5 | 0.0074 | 283 | build/runs/pw_inj_ss |
| ff | 42.98 | 0.04 | 41.4 | 0.0138 | 312 | build/runs/pw_inj_ff |

At tt the width is 51.90 ps at N = 13 and 37.83 ps at N = 19 (pulse_ps_n13 and pulse_ps_n19, same
run). The replica's switching raises pulse_gen's power from about 0.0012 mW to between 0.007 and
0.014 mW.

The CPU time was taken while other jobs shared the machine and includes the multiphase runs, which CI's runs now leave out. At tt
it also includes the runs at N = 13 and 19. The ref input of
the multiphase line adds about 20 fins of gate load to ref, which moved pulse_copy_offset_ps at ss
from 0.35 to 0.52 ps. At ff almost every injection run stops on a too-small time step in the kit
buffer of the DCO enable shortly after the pulse and runs again at a 1 ps cap, which doubles its
cost.

An earlier version of the testbench, with a 0.5 ps step cap and e* at 3.5 ps, also ran at the
other temperatures, with R1 still setting the width and without junctions. Its figures have not
been rerun.

| corner | temp (°C) | pulse_ps | pulse_copy_offset_ps | dtau1_ps | injection_strength | run |
|---|---|---|---|---|---|---|
| tt | 0 | 41.4 | -0.14 | 41.8 | 0.598 | build/runs/inj_tt_0 |
| tt | 105 | 43.1 | 0.35 | 46.6 | 0.588 | build/runs/inj_tt_105 |
| ss | 0 | 46.2 | -0.22 | 43.6 | 0.594 | build/runs/inj_ss_0 |
| ff | 105 | 38.8 | 0.30 | 41.6 | 0.588 | build/runs/inj_ff_105 |

With the wire load doubled (cwire 0.3 fF), the width is 53.7 ps at ss and 39.7 ps at ff
(build/runs/inj_ss_wire2 and inj_ff_wire2).

## Step cap

The runs that give edge times (the enable sequence, the schedule and every injection run) use
trap integration with a 2 ps step cap, about 125 points a 4 GHz period. The tuning and settling
runs only pick codes and leave a state, so they use a 4 ps cap. At ss the table compares the
caps with the same tuning and settling runs (codes c 5, f 42). All rows are from the schematic.

| cap | pulse_ps | pulse_copy_offset_ps | injection_strength | A(0.6 ps), A(6.4 ps) | dtau1_ps | power (mW) | run |
|---|---|---|---|---|---|---|---|
| 0.5 ps | 48.100 | 0.415 | 0.5744 | 6.14, 9.50 | 56.95 | 0.0011274 | build/runs/injection_cpu/cap_0.5p |
| 2 ps | 48.057 | 0.426 | 0.5732 | 6.18, 9.54 | 57.12 | 0.0011304 | build/runs/injection_cpu |
| 4 ps | 47.974 | 0.445 | 0.5780 | 6.26, 9.62 | 56.96 | 0.0011410 | build/runs/injection_cpu/cap_4p |

At 2 ps the pulse width and the pulse_copy offset stay within 0.05 ps of the 0.5 ps run, and
the slope of A(e) within 0.002. A 4 ps cap about triples the error of the pulse width and of the
pulse_copy offset, and the advance then varies by up to 0.05 ps from one cycle to the next, so
that cap is used only for tuning and settling.

A run that stops on a too-small time step is run again by the runner with a smaller cap. The
ring's period moves by up to 0.08 ps a cycle between a 2 ps and a 1 ps cap, so the testbench
compares such a run with a schedule run at the same cap, which it runs once when it is first
needed. Without this, every advance at ff read 0.47 ps high.

## Why b stays below 0.95

The own row injection_strength asks for b of at least 0.95, so that one pulse removes nearly
the whole timing error. At the set-point the ring's own fall on p1 has passed vdd/2 3.5 ps
before the pulse does, and the pull-up of the p2 stage is already conducting. A pull-down on
p1 can only finish the rest of that fall sooner. The charge that p2 has taken by then grows
with -e and is not removed, so that part of the error survives the pulse whatever the size of
the injector.

Three injectors were run at tt, with the pulse_gen driver scaled with the fins. Each was
measured across 3.5 ± 2.9 ps, where A(e) is steeper than at the set-point.

| inj_nmos | injection_strength | A(3.4 ps) (ps) | dtau1_ps | pulse_ps | run |
|---|---|---|---|---|---|
| 24 fins | 0.596 | 8.13 | 42.2 | 41.9 | build/runs/inj_tt |
| 48 fins | 0.694 | 9.93 | 58.1 | 40.2 | build/runs/inj_fins48_tt |
| 96 fins | 0.748 | 11.76 | 59.0 | 36.1 | build/runs/inj_fins96_tt |

To bound what any pull-down on p1 can do, the testbench's decks were run at tt with the drain of
inj_nmos moved off p1 and an ideal conductance from p1 to vss that is switched on while the pulse
is above vdd/2. This is an analysis run only. It was made from a copy of the testbench that is
not kept in the project, because an ideal switch must never stand in for the injector.

| pull-down | b at e* (5 points) | A(e*) (ps) | steepest slope, e = -10 to 6.4 ps | run |
|---|---|---|---|---|
| 20 ohm, ideal | 0.726 | 7.30 | 0.868 (3.5 to 6.4 ps) | build/runs/injection_bound_tt |
| 5 ohm, ideal | 0.744 | 7.54 | 0.884 (3.5 to 6.4 ps) | build/runs/injection_bound5ohm_tt |

Even an ideal pull-down reaches only 0.74 at the set-point and stays below 0.89 up to
e = 6.4 ps, so no single pull-down injector on one ring node can reach 0.95 there. A stronger
injector also raises A(e*), which sets the reference spur (7.3 ps for the ideal pull-down against
4.5 ps for inj_nmos). To keep A(e*) at 4.5 ps, the set-point would have to move to about
e = -7.8 ps, where the slope of the ideal pull-down is only about 0.57. The row therefore stays
unmet with its best figure, 0.748 (96 fins). Multiphase injection (next section) pulses every
ring node instead.

The values of A(e) below are from the schematic. The columns at e = -10, -5, 20 and 45 ps come
from the earlier version of the testbench, which also ran those points. The other columns come
from the current runs named in the section above and are headed by their aims, which the runs
shown met within 0.3 ps.

| e (ps) | -10 | -6.1 | -5 | -4.37 | -2.63 | -0.9 | 0.6 | 6.4 | 20 | 45 |
|---|---|---|---|---|---|---|---|---|---|---|
| A(e), tt (ps) | 2.00 | 3.33 | 3.72 | 3.92 | 4.87 | 5.76 | 6.59 | 10.06 | 18.95 | 31.72 |
| A(e), ss 105 °C (ps) | 1.88 | 3.13 | 3.50 | 3.82 | 4.59 | 5.43 | 6.22 | 9.58 | 18.49 | 31.76 |
| A(e), ff 0 °C (ps) | 2.16 | 3.49 | 3.94 | 4.12 | 5.06 | 5.96 | 6.78 | 10.26 | 19.12 | 31.51 |

## Multiphase injection

With bit 0 of INJ_MODE set, every ring node is pulled down at its own falling crossing in each
reference cycle, as in the injection-locking reference's section 1.8, Progressive Multiphase
Injection. pulse_gen and inj_nmos still make the first pulse on p1, and pulse_copy is the same in
both modes, so the TDC times e against the same edge. The ring's falls follow
each other two stage delays apart in the order p1, p3, p5, p2, p4, 50 ps apart at 4 GHz, so the
later pulses are timed by a replica line of the ring's own stages that runs on the ring's codes.
The subcircuit inject_multi in spice/inject.sp holds the line and the four later injectors, and
the core places it beside pulse_gen with the mode from ctrl through an HB1xp67 buffer.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | |
| ref | in | reference clock, the same net as pulse_gen's |
| inj_en | in | injection enable, the same net as pulse_gen's |
| mode | in | high for multiphase injection, from INJ_MODE |
| c5 .. c0, f6 .. f0 | in | the DCO's codes, which load the line like the ring |
| p2 .. p5 | inout | ring nodes, each carries one multi_nmos drain |

### Design

The line starts in multi_start. Its latch takes inj_en AND mode while ref is low, like the enable
latch of pulse_gen, so the line is armed or disarmed only between bursts and never cuts a pulse.
A NAND stage then pulls line1 down when ref rises. line1 carries a copy of a ring node's load
(the fixed gate loads and the coarse bank of dco_stage), so the stage follows the ring's stage
delay over bands and corners. Eight dco_stage copies on a dco_header of their own continue the
line to line9, and two dco_fine copies put the fine loads of p2 to p5 on the line nodes that
stand for them. line1 to line9 stand for p2, p3, p4, p5, p1, p2, p3, p4 and p5. The line is the
ring's complement, so line2, line4, line6 and line8 rise as p3, p5, p2 and p4 fall. Each of them
drives a multi_pulse directly, because a buffer would add a delay that does not follow the band.
line9 only loads line8 as p5 loads p4.

multi_pulse times its width as pulse_gen does, with two dco_stage copies on the ring's coarse
code, a third as their load and a dco_header of its own. The line node drives the NAND that
starts the pulse and a skewed inverter (12 + 1 fins) whose sharp, early fall drives the first
copy, so the line node carries 18 fins of gate and never a stage input, which would slow the
line. The second copy's output is stop and ends the pulse through the NAND. At tt and N = 16 the
inverter at 4 + 2 fins gave 52.9 ps, at 8 + 1 fins 46.2 ps and at 12 + 1 fins 43.8 ps, against
43.4 ps of pulse_gen in the same runs (enable sequence on an idle node, trial runs
build/runs/pw_trials/m1_tt, m2_tt and m3_tt, schematic). multi_nmos is half of inj_nmos, because four of them load the
ring: four 24-fin drains took fmax at ss and 105 C from 4.921 to 4.843 GHz, and four 12-fin
drains to 4.882 GHz (probe runs build/runs/multi_explore/fd_ss_105_*).

In the default mode line1 is held high and no node of the line moves. The ring then carries the
four idle 12-fin drains, and ref carries about 20 fins of gate load more. The testbenches run the
default mode with the line's first stage and the four drains only, which halves their decks. At
tt this stand-in and the whole subcircuit give e within 0.1 ps of each other and A(e) within
0.06 ps (build/runs/multi_standin_tt).

| cell | device | size | reason |
|---|---|---|---|
| multi_start | Nstage_ref_n | 14 fins | sets the fall of line1, sized so that the later pulses straddle their nodes' falls at tt |
| multi_start | Nstage_armed_n | 32 fins | static foot, large so that ref's device sets the speed |
| multi_start | Nstage_ref_p, Nstage_armed_p | 2 and 1 fins | the rise of line1 is not timed, and ref stays lightly loaded |
| multi_start | Nlatch_p, Nlatch_n | 4 fins | move the 32-fin foot within the 25 ps set-up of inj_en |
| multi_start | load bank | as dco_stage (49 + 49 fins, 0.661 to 17.328 fF) | line1 is loaded like a ring node |
| multi_start | arming NAND, input gate Nin_p and Nin_n | 2 fins | move the latch within the 25 ps set-up of inj_en at ss |
| multi_start | latch feedback, clock inverter | 1 fin | minimum |
| multi_pulse | Xheader, Xfirst, Xsecond, Xload | dco_header and dco_stage on c5..c0 | time the width as in pulse_gen |
| multi_pulse | Nbuffer_n, Nbuffer_p | 12 and 1 fins | switch early and drive the first copy with a sharp edge |
| multi_pulse | Ngate_in_n, Ngate_stop_n, Ngate_stop_p | 4 fins | as the NAND3 of pulse_gen |
| multi_pulse | Ndrive_p, Ndrive_n | 3 and 2 fins | half of pulse_gen's driver, for the 12-fin gate |
| multi_nmos | Ninject | 12 fins | see above |

inject_multi holds 571 transistors, 126 capacitors and 240 hold resistors, 308 of the transistors in the four multi_pulse cells.

### Timing of the later pulses

The testbench times each later pulse against its own node's fall in the schedule run and gives
how much earlier it comes than the first pulse comes on p1 (multi_offset_ps is the offset
furthest from zero). All figures come from the schematic.

| corner | p3 (ps) | p5 (ps) | p2 (ps) | p4 (ps) | width (ps) | run |
|---|---|---|---|---|---|---|
| tt | +4.2 | +3.6 | +4.7 | +3.8 | 43.8 to 44.0 | build/runs/pw_inj_tt |
| ss | +4.6 | +4.7 | +5.7 | +5.7 | 43.6 to 43.8 | build/runs/pw_inj_ss |
| ff | +3.8 | +3.0 | +4.1 | +3.1 | 43.3 to 43.5 | build/runs/pw_inj_ff |

These are the run aimed at e* - 0.87 ps. Before the junctions and the replica stages in multi_pulse
the offsets ran from +2.8 to -3.1 ps at tt, +2.4 to -4.5 ps at ss and +2.9 to -2.0 ps at ff
(build/runs/multi_inj_tt, multi_inj_ss and multi_inj_ff, main branch). The line node now carries
an 18-fin gate instead of R1 into 64 fins, and line1's load follows the re-cut ring stage, so
the offsets spread by only 0.6 to 1.1 ps along the line, but every later pulse now comes about 4 ps
early. Nstage_ref_n, which sets the fall of line1, has not been resized for it.

With R1 in multi_pulse the spacing followed the ring over the divide ratios within about 1.3 ps
(build/runs/multi_ratio_tt_19 and multi_ratio_tt_13, main branch), and the line was slower than
the ring by 1.6 to 2.3 ps a stage pair. The divide ratios have not been run with the replica
stages.

Note that the line's own nodes behind the off switches of its coarse banks settle as slowly as
the ring's. After a restart from uic the first burst runs up to 10 ps a stage pair slow, so the
testbench settles the line with one burst and 4 ns of rest (as between bursts in lock) and starts
every multiphase run from that state.

### Testbench and results

With `--multi` (`make multiphase CORNER=ss`), after the figures of the default mode, the
injection testbench sets the mode and repeats the enable sequence, which must now also give one pulse on each of p3, p5, p2 and p4 in the armed
cycle, and the two set-up runs, which must give every pulse whole or none. It then runs the four
aims about e* and the two aims at 0.6 and 6.4 ps, with the first pulse aimed as before. No row
reads these figures, so CI's runs of the testbench leave the multiphase runs out.

| figure | definition |
|---|---|
| b_setpoint_multi, a_setpoint_multi_ps | b_setpoint and a_setpoint_ps with every node pulsed |
| injection_strength_multi | injection_strength with every node pulsed |
| multi_offset_ps | the later pulse's offset furthest from zero, in the run nearest e* |
| pulse_multi_min_ps, pulse_multi_max_ps | narrowest and widest later pulse, same run |
| multi_power_mw | mean power of the enable sequence in multiphase mode less that in the default mode |

| corner | b_setpoint_multi | a_setpoint_multi_ps | injection_strength_multi | multi_power_mw | run |
|---|---|---|---|---|---|
| tt | 0.825 | 10.97 | 0.895 | 0.0396 | build/runs/pw_inj_tt |
| ss | 0.826 | 7.93 | 0.890 | 0.0300 | build/runs/pw_inj_ss |
| ff | 0.828 | 12.32 | 0.892 | 0.0523 | build/runs/pw_inj_ff |

Before the junctions and the replica stages these were 0.775, 0.741 and 0.789 for b, with 0.0146
to 0.0213 mW (build/runs/multi_inj_tt, multi_inj_ss and multi_inj_ff, main branch). The four
replicas of multi_pulse more than double the mode's power.

These come from the schematic. The added power is that of the line and the four pulse generators.

At e* the five pulses raise b from between 0.44 and 0.47 to about 0.83, and the secant across
3.5 ± 2.9 ps from about 0.59 to between 0.89 and 0.90, still below the 0.95 of
injection_strength. The rise over the earlier figures follows from the later pulses now coming
about 4 ps earlier against their nodes' falls. Each later pulse
meets an error that the earlier pulses have already cut and, like the pulse on p1, removes only
part of it. A(e*) also grows to 7.9 to 12.3 ps. In lock the ring must lose exactly that much a
reference cycle, and that sawtooth sets the reference spur (about -28 dBc at 10.4 ps, against
the -30 dBc row). The set-point trim therefore holds e lower in this mode, where A meets
TRIM_TARGET. At tt the five pulses give 4.43 ps at e = -12.5 ps, where the slope of A(e) is
about 0.52, against 0.46 for the pulse on p1 at the same A (build/runs/multi_low_tt).

| e (ps) | -18.5 | -15.5 | -12.5 | -9.5 | -4.0 |
|---|---|---|---|---|---|
| A(e), tt, multiphase (ps) | 1.91 | 3.02 | 4.43 | 6.14 | 9.99 |

The lock range in both modes is measured by the DCO testbench (the DCO page, Injection lock
range).

### In the loop

`make loop-multi` runs the loop bench's run in lock on transistors at tt, as CI runs it, with
INJ_MODE set through the harness's `mode` key, and prints locked, spur_dbc and power_mw. The loop
model's fits then come from injection runs in multiphase mode as well. The TDC trim is preset to
d = 10 instead of 31, where the five pulses give the 4.45 ps of TRIM_TARGET, because the loop
must hold e about 9 ps lower for the same spur. After a calibration the set-point trim finds that
code itself, in about 21 steps. The FLL aim is unchanged, since A at the trimmed set-point is the
same 4.5 ps.

| figure | value |
|---|---|
| e held, mean reading over the quiet dither period | -11.6 ps, 1.875 |
| reference spur | -33.9 dBc |
| power, locked at 4.0 GHz | 0.376 mW |
| phase step of 6 ps | corrected, e back to -1.8 ps of the step in 5 cycles |
| frequency step of 4.2 ps a cycle | e rose 4.75 ps and had not turned back after 10 cycles, fine code 89 to 87 |
| locked | 0 |
| CPU | 1050 s, of which 868 s on transistors |

These come from the schematic (build/runs/loop_multi_tt). The ring held phase through both steps,
but the bench's lock rule also needs e to turn back after the frequency step. With five pulses the
ring takes up more of the step, so the TDC sees less error and the FTL, whose KI is set for the
pulse on p1, corrects more slowly. KI should be raised in this mode (Design failures,
Multiphase run in lock missed the frequency-step rule).

## Mismatch

benches/mismatch.py also measures the advance with mismatch. Every FinFET of pulse_gen, inj_nmos and the ring stage from p5 to p1 (stage 5 of the dco) gets its own delvtrand of 15 mV sigma, drawn for the seeds 1 to 20 together with the TDC's offsets, as described in the TDC document's section on mismatch. The sigma is not scaled with the fin count, so the 24-fin inj_nmos takes the same offset spread as a 1-fin device.

For each seed the ring (c = 17, f = 76, 4.03 GHz at tt) restarts from the state of a settled nominal run and takes two pulses, aimed at e* - 1.2 ps and e* + 1.2 ps and four periods apart. The aims follow the nominal ring's edges, moved by the seed's change of stage delay from the set-point deck and by the seed's own latency from ref to the pulse. A run whose pulses land outside e* ± 2.9 ps, less than 1.5 ps apart, or too far from e* to reach it with a 0.3 ps margin, is run again with the misses corrected (6 of the 20 seeds needed a second run). The p1 falls from 1.5 periods after each pulse up to a quarter period before the next one get one common period and an offset for each stretch, and A at a pulse is the offset before it minus the offset after it. A(e*) is read from the line through the two points.

In lock the ring holds e at the seed's trimmed boundary rather than at e*, so the advance that sets the spur is also read there. A seed whose trim runs out of range gets its own pulses about that point (two more runs for seed 12). The spur is that of the sawtooth that the advance leaves at 4.0 GHz and N = 16, read from its edges by ringinject.measure.spur_dbc, which gives about 20 log10(f A).

| figure | meaning |
|---|---|
| a_nominal_ps | A(e*) without offsets |
| a_spread_ps | three sample standard deviations of A(e*) over the seeds |
| a_worst_ps | largest A over the seeds at their trimmed set-points |
| spur_worst_dbc | spur of the sawtooth of a_worst_ps |

The figures below come from the schematic netlists at tt, in the run build/runs/mm7_final (383 s of CPU for the whole bench, the TDC part included).

| figure | value |
|---|---|
| a_nominal_ps | 4.374 |
| a_spread_ps | 0.49 |
| a_worst_ps | 4.65 (seed 3) |
| spur_worst_dbc | -34.55 |

The nominal advance lies 0.13 ps under the 4.50 ps of the injection bench, whose ring is tuned to 4.000 GHz. The slope of A(e) through the two points runs from 0.41 to 0.48 over the seeds, inside the 0.40 to 0.50 that the loop is designed for. Seed 12, whose trim runs out of range, holds e at -8.8 ps, where A is 2.26 ps.

With junctions on every FinFET and the replica stages in pulse_gen, whose FinFETs now take
offsets too, the same bench gives a_nominal_ps 4.431, a_spread_ps 0.536, a_worst_ps 4.663,
spur_worst_dbc -34.53 and setpoint_trimmed_3sigma_ps 0.373 (run build/runs/pw_mismatch_tt, 655 s
of CPU). With junctions and R1 it gave 4.519, 0.442, 5.073, -33.80 and 0.409 (a run of the tree
before the replica stages, 575 s of CPU, kept outside the project). The per-seed slope through
the two points runs from 0.53 to 0.61 with the replica stages and from 0.49 to 0.58 with R1.

## Crossings

The testbench was also run once at the four corner crossings of the Corner crossings page
(`benches/crossings.py --benches injection`, page written to build/runs/pwcross.md, not to the
project's crossings page). All figures come from the schematic.

| crossing | corner, vdd, temp, passives | pulse_ps | dtau1_ps | injection_strength | b_setpoint | pulse_copy_offset_ps | CPU (s) | run folder |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 0.665 V, 0 C, 1.2 | 45.40 | 44.9 | 0.578 | 0.457 | -0.20 | 307 | build/runs/pwcross_injection_ss_cold |
| ff_hot_low | ff, 0.665 V, 105 C, 0.8 | 42.52 | 44.9 | 0.584 | 0.459 | 0.47 | 296 | build/runs/pwcross_injection_ff_hot_low |
| ss_fast_rc | ss, 0.665 V, 105 C, 0.8 | 44.55 | 49.9 | 0.565 | 0.436 | 0.45 | 261 | build/runs/pwcross_injection_ss_fast_rc |
| ff_slow_rc | ff, 0.735 V, 0 C, 1.2 | 42.61 | 42.2 | 0.599 | 0.483 | 0.06 | 323 | build/runs/pwcross_injection_ff_slow_rc |

Over the locked corners and the crossings the width at N = 16 lies between 42.5 and 45.4 ps.
With R1 it spread from 34.42 ps (ss_fast_rc, below the 35 ps floor) to 52.51 ps, because R1
followed res_scale while its gate load followed the transistors. The replica's capacitors scale
with cap_scale as the ring's do, and the ring is retuned at every crossing, so the passives move
the width only through the parts of the path that are not copied. b_setpoint holds everywhere,
with its least margin (0.017) at ff_slow_rc. injection_strength misses as it does at the locked
corners. In multiphase mode b_setpoint_multi is 0.820 to 0.834 and the later pulses are 42.5 to
45.4 ps wide at the crossings.
