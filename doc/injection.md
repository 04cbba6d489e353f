# Injection: pulse_gen and inj_nmos

Each rising edge of the 250 MHz reference makes one pulse of about 42 ps on the gate of
inj_nmos, a single NMOS whose drain is placed on p1 of the DCO. The pulse pulls p1 down and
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
| pulse_gen | pulse | out | injection pulse, drives the gate of inj_nmos |
| pulse_gen | pulse_copy | out | TDC start and clock of the divider reset release |
| inj_nmos | vdd, vss | supply | vdd is not used |
| inj_nmos | gate | in | the pulse |
| inj_nmos | node | inout | p1 of the DCO |

## Design

The pulse is the NAND3 of ref, stop and the latched enable, inverted by a driver that is sized
for the inj_nmos gate. stop is ref delayed through R1 into a 64-fin slvt gate load and then
inverted, so the pulse starts when ref rises and ends when stop falls. An inverter chain was
tried first, but its delay follows the drive current, and the width varied by a ratio of 1.64
between ss at 105 C and ff at 0 C. The gate capacitance of the load at mid-swing grows at ff and
shrinks at ss, which works against the scaling of the ideal resistor, and the ratio in the
final design is 1.29.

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
| R1 | 14.5 kOhm | with the gate load, centres the width in the 35 to 55 ps window |
| Ndelay_cap | 64 fins | gate load that offsets R1 over the corners, large against the wire load |
| Nstop_p, Nstop_n | 2 fins | drive the stop inputs of the NAND3 |
| NAND3 stack (Ngate_*_n) | 4 fins | ref on top, so the pulse starts without charging an internal node |
| Ngate_stop_p | 4 fins | ends the pulse |
| Ndrive_p, Ndrive_n | 6 and 4 fins | rise and fall into the 24-fin gate |
| copy stack and Ncopy_ref_p | 4 and 6 fins | equal to the NAND3 stack and its three pull-ups |
| Ncopy_drive_p, Ncopy_drive_n | 5 and 3 fins | pulse_copy rises with the pulse into its load |
| latch, reference inverter | 1 fin | minimum |
| Ninject | 24 fins | see the injection strength below |

pulse_gen holds 27 transistors and one resistor. inj_nmos loads p1 with the drain of 24 slvt
fins.

## Timing rules

| rule | value |
|---|---|
| inj_en stable at the pulse_gen input | from 25 ps before ref rises until ref falls |
| delay from ref to the pulse, both at vdd/2 | 7.4 ps (ff) to 11.9 ps (ss) |
| pulse_copy load the copy path is matched to | one retime_ff clock input and a 4+4-fin lvt inverter |

ctrl meets the first rule by changing inj_en just after a falling edge of ref, about 2 ns before
the next rising edge. If the TDC start input differs from the stand-in above, you should
resize Ncopy_drive_p so that pulse_copy_offset_ps returns to within 0.5 ps.

## Testbench

Run the testbench at a corner and temperature as follows.

```
.venv/bin/python benches/injection.py --corner tt [--temp 105] [--run-dir build/runs/inj_tt]
```

The testbench drives ref from a PULSE source with 15 ps edges through a BUFx4_ASAP7_75t_R and
inj_en through an HB1xp67_ASAP7_75t_R. p1 of the DCO carries inj_nmos, and p2 to p5 carry
stand-ins for the window clock, outbuf, divider and TDC replica inputs. pulse_copy is loaded
by a retime_ff clock input and a stand-in for the first TDC tap. The DCO codes also pass
through HB1xp67 buffers. The testbench works through these steps:

1. It tunes the DCO to 4.0 GHz at the corner, the coarse code from two free runs of 1.6 ns
   and the fine code from two more.
2. It continues the last tuning run, which already holds the final coarse code, for another
   2.4 ns at the final fine code and keeps the final node voltages. The nodes behind the off
   switches of the coarse bank settle slowly, so they get 4 ns at their code, and every later
   run starts from this state. inj_en is already high here, as in every injection run.
3. It runs the enable sequence on an idle drain. inj_en rises while ref is high and falls in
   the middle of the next pulse, which must give exactly one whole pulse, with pulse_copy on
   every edge. Two more runs change inj_en 25 ps before a ref edge and must give a whole
   pulse or none.
4. It runs the ring once without a pulse (the schedule run), and then once for every aimed
   timing error with one pulse. It aims at e* = 3.5 ps first and corrects the aim until it
   lands within 0.3 ps, then runs e* ± 2.9 ps for the injection strength.
5. It searches for the largest advance. The aims 100, 80, 60, 40 and 20 ps are run from the
   top down until one pairs with a positive advance, and the step is then halved twice about
   the best point (±10 ps, then ±5 ps in e). An aim within 0.1 ps of one already run reuses
   that run. A pulse that lands while p1 is still rising disturbs more than the next falling
   edge and reads as a large negative advance (-80 ps at e = 100 ps and -58 ps at e = 80 ps at
   ss and 105 °C, run build/runs/injection_fix), so the scan goes on below such an aim.

Note that .ic cannot set the internal drain and thermal nodes of the BSIM-CMG devices (ngspice
warns of an IC on a non-existent node and starts them at 0 V), so the ring nodes jump by up to
0.3 V at every restart. The schedule run and every injection run start from the same state and
share the jump, and edges in the first 100 ps are skipped. A restart from a state taken in the
middle of the schedule was tried to shorten the injection runs further and did not continue the
schedule's edges, so it is not used.

The pulse is aimed at the first natural p1 fall more than 100 ps plus 2.25 periods after the
restart. This leaves at least one free cycle before a pulse that comes half a period early,
and the p5 to p1 delay that sets e is already within 0.005 ps of its settled value in the
first cycle after the restart. The testbench exits non-zero when a simulation fails or the
enable sequence goes wrong.

The search relies on the shape of A(e). In every scan recorded here (the table under the
injection strength and the full scan in build/runs/injection_cpu/before), A(e) rises with e up
to the point where the pulse starts to disturb the rising edge, so the highest aim with a
positive advance gives the largest advance of the scan, and the points below it cannot win.
Before the pairing fix in doc/failures.md, the aims above that point did not pair at all; since
the fix they pair and read a negative advance, and the first sign-off run with the fix stopped
its scan on them and printed a Dtau1 of about 20 ps at every corner. The earlier version ran every scan point and also e = -10 and -5 ps, which were only
logged. At ss and 105 C both versions pick the same points for dtau1. If A(e) ever fell with e,
the shortened scan could only report a smaller dtau1, so it cannot turn a failing design into a
passing one.

The figures are defined as follows. All times are crossings of vdd/2.

| figure | definition |
|---|---|
| e | t_nat - t0, where t0 is the rise of pulse at the inj_nmos gate. t_nat is a rise of p5 plus D, the median delay from a p5 rise to the next p1 fall over the free cycles of the same run before the pulse, taking the p5 rise that puts t_nat nearest t0 (ringinject.measure.injection_errors). |
| advance A(e) | the mean, over the p1 falls from 1.5 to 3.4 periods after t0, of the time of the matching fall in the schedule run minus the time of the fall in the injection run |
| pulse_ps | fall minus rise of pulse at the inj_nmos gate, in the run at e* |
| pulse_copy_offset_ps | rise of pulse_copy minus t0, in the run at e*, positive when pulse_copy is late |
| injection_strength | (A(e2) - A(e1)) / (e2 - e1), with e1 and e2 aimed at 0.6 and 6.4 ps (e* ± 2.9 ps) |
| dtau1_ps | the largest advance over e*, e* ± 2.9 ps and the search of step 5. A run counts only when e can be paired and the ring returns to one edge a period. |
| pulse_gen_power_mw | mean power from the pulse_gen supply over one reference period holding one pulse, in the enable sequence |

## Results

The figures below come from the schematic, in the run folders named, with the DCO as it stood
when they ran. Every row except the last was made by the earlier version of the testbench, with
a 0.5 ps step cap in every run, and has not been rerun. The last row is the current testbench
at ss and 105 C (step caps as in the next section).

| corner | temp (C) | pulse_ps | pulse_copy_offset_ps | dtau1_ps | injection_strength | A(e*) (ps) | power (mW) | run |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 41.9 | -0.06 | 42.2 | 0.596 | 8.13 | 0.0010 | build/runs/inj_tt |
| tt | 0 | 41.4 | -0.14 | 41.8 | 0.598 | 8.30 | 0.0010 | build/runs/inj_tt_0 |
| tt | 105 | 43.1 | 0.35 | 46.6 | 0.588 | 8.10 | 0.0015 | build/runs/inj_tt_105 |
| ss | 0 | 46.2 | -0.22 | 43.6 | 0.594 | 7.78 | 0.0008 | build/runs/inj_ss_0 |
| ss | 105 | 48.1 | 0.42 | 56.9 | 0.575 | 7.65 | 0.0011 | build/runs/inj_ss |
| ff | 0 | 37.4 | -0.10 | 38.1 | 0.597 | 8.41 | 0.0013 | build/runs/inj_ff |
| ff | 105 | 38.8 | 0.30 | 41.6 | 0.588 | 8.35 | 0.0020 | build/runs/inj_ff_105 |
| ss | 105 | 48.1 | 0.43 | 57.1 | 0.573 | 7.81 | 0.0011 | build/runs/injection_cpu |

With the wire load doubled (cwire 0.3 fF), the width is 53.7 ps at ss and 39.7 ps at ff
(build/runs/inj_ss_wire2 and inj_ff_wire2). At ss the scan stopped at a reading of e = 92.6 ps,
beyond which e could no longer be paired, so Dtau1 there is at least 56.9 ps. That reading was
taken before the pairing fix in doc/failures.md (e read about 18 ps high at that point); the
advance is unaffected.

## Step cap and run time

The runs that give edge times (the enable sequence, the schedule and every injection run) use
trap integration with a 2 ps step cap, about 125 points a 4 GHz period. The tuning and settling
runs only pick codes and leave a state, so they use a 4 ps cap. The table compares the figures
at ss and 105 C with the same tuning and settling runs (codes c 5, f 42) and only the cap of the
other runs changed. All of them are from the schematic.

| cap | pulse_ps | pulse_copy_offset_ps | injection_strength | A(e1), A(e2) (ps) | dtau1_ps | power (mW) | run |
|---|---|---|---|---|---|---|---|
| 0.5 ps | 48.100 | 0.415 | 0.5744 | 6.14, 9.50 | 56.95 | 0.0011274 | build/runs/injection_cpu/cap_0.5p |
| 2 ps | 48.057 | 0.426 | 0.5732 | 6.18, 9.54 | 57.12 | 0.0011304 | build/runs/injection_cpu |
| 4 ps | 47.974 | 0.445 | 0.5780 | 6.26, 9.62 | 56.96 | 0.0011410 | build/runs/injection_cpu/cap_4p |

At 2 ps the pulse width and the pulse_copy offset stay within 0.05 ps of the 0.5 ps run, and
the injection strength within 0.002. A(e) moves by +0.04 ps at both side points, which cancels
in the strength. dtau1_ps moves by 0.17 ps, mostly because the best point lands 0.18 ps higher
in e, where A(e) rises by about 0.76 ps a picosecond. The power moves by 0.3 %. A 4 ps cap about
triples the error of the pulse width and of the pulse_copy offset and adds 1.2 % to the power,
and the advance then varies by up to 0.05 ps from one cycle to the next, so that cap is used
only for tuning and settling.

At ss and 105 C the testbench takes 90 s of CPU when run alone and 122 s with a load average of
about 5 from other jobs (build/runs/injection_cpu/after and build/runs/injection_cpu, with the
same figures). It makes 4 tuning runs, 1 settling run, 3 enable runs, the schedule and 9
injection runs, with one more when the first aim at e* misses by more than 0.3 ps, as it does
there. The earlier version
took 614 s of CPU at the same corner (build/runs/injection_cpu/before). It ran 5 tuning runs, a
4 ns settling run and 14 injection runs, each with a lead of 3 periods, at a 0.5 ps cap. Its
figures there were pulse_ps 48.101, pulse_copy_offset_ps 0.416, injection_strength 0.5749,
dtau1_ps 56.87 and 0.0011274 mW, with the fine code tuned to 46 instead of 42.

## Injection strength and the advance at the set-point

The injection strength does not reach 0.95. Near e* the pulse arrives while p1 is already
falling, so the stage's own pull-down shares the transition and part of the error survives,
roughly in the ratio of the stage current to the sum of both. More fins help slowly and raise
the advance at e*, as the runs below show at tt (the pulse_gen driver scaled with the fins).

| inj_nmos | injection_strength | A(e*) (ps) | dtau1_ps | pulse_ps | run |
|---|---|---|---|---|---|
| 24 fins | 0.596 | 8.13 | 42.2 | 41.9 | build/runs/inj_tt |
| 48 fins | 0.694 | 9.93 | 58.1 | 40.2 | build/runs/inj_fins48_tt |
| 96 fins | 0.748 | 11.76 | 59.0 | 36.1 | build/runs/inj_fins96_tt |

Note that the advance at e = 0 is not zero. The pulse drives p1 down much faster than the ring
does, which shortens the next stage's delay, so a pulse that arrives exactly at the natural
edge still moves the ring by about 6 ps. In lock the advance equals the phase the ring loses
over N periods, so the sawtooth on the output, and the reference spur, follow A(e*) rather
than e*. At the planned set-point the sawtooth is about 8 ps, which gives -29.8 dBc at 4.0 GHz and tt.

The values of A(e) below come from the full scan of the earlier version of the testbench at a
0.5 ps cap. The ss row was rerun at that version in build/runs/injection_cpu/before and gave the
same values. The current testbench no longer runs e = -10 and -5 ps, and it runs the aims of
20 and 40 ps only when no higher aim pairs.

| e (ps) | -10 | -5 | 0.6 | 3.4 | 6.4 | 20 | 45 |
|---|---|---|---|---|---|---|---|
| A(e), tt (ps) | 2.00 | 3.72 | 6.53 | 8.13 | 10.00 | 18.95 | 31.72 |
| A(e), ss 105 C (ps) | 1.88 | 3.50 | 6.15 | 7.65 | 9.52 | 18.49 | 31.76 |
| A(e), ff 0 C (ps) | 2.16 | 3.94 | 6.78 | 8.41 | 10.26 | 19.12 | 31.51 |

An advance of 3.5 ps (the sawtooth the spur budget assumes) is reached at e = -5 to -6 ps, where
the slope of A(e), and so the injection strength, is only 0.35 to 0.5. A larger inj_nmos moves
this point to lower e without raising the slope there. If you keep e* at 3.5 ps, the loop sees
b of about 0.59 and a sawtooth of about 8 ps. If you lower the TDC boundary to about -5.5 ps,
the sawtooth falls to the planned 3.5 ps and b to about 0.4.
