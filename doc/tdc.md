# TDC

The TDC measures, once per reference cycle, how far the ring's natural falling edge on p1 lies behind the injection pulse. Its start input is pulse_copy from pulse_gen, which rises with the pulse. Its stop input is p5 of the ring, gated by the window from the window flop. The result is an 8-bit thermometer word t7..t0 that holds for the whole reference cycle. A slow ring (larger e) gives more ones.

Eight taps are made in parallel from one buffered copy of start. Tap i is an inverter loaded by i + 1 units of load, and one unit is a scaled copy of a ring node: gate capacitance for the node's fixed part and a copy of the coarse bank on c5..c2 for its switched part. The step from one tap to the next is thus meant to stay a fixed fraction of the ring stage delay at every band and corner, which keeps the loop gain of the FTL independent of N and corner. A chain of inverters cannot do this, because a single inverter already takes about 3 to 4 ps with no load, so its delay would follow the transistors and not the bank.

The stop path is a NAND of p5 and win, loaded by a copy of a ring node (gate capacitance and all six coarse bits). Its output stop_b falls near the natural p1 edge, and an inverter turns it into the rising clock of eight TSPC flops. The replica is heavier than a ring stage so that its delay contains the ring stage plus the first four taps, both in proportion to the bank. The design placed the 3|4 code boundary at e* = 3.5 ps. The loop holds e on the 1|2 boundary instead (SETPOINT 2, e* = -3.5 ps), where the pulse advances the ring by about 4.5 ps instead of 8 ps, so the reference spur stays clear of its limit.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| start | in | pulse_copy from pulse_gen, rising at t0 and high while the reference is high |
| stop | in | p5 of the ring (the replica input is 4 + 4 fins) |
| win | in | window from the window flop, high from t0 - 0.4 T to t0 + 0.6 T |
| c5..c0 | in | coarse code of the DCO, through the logic's buffers |
| t7..t0 | out | thermometer word, t0 is the first tap |

Code k is the number of ones in t7..t0. The word changes a few tens of picoseconds after the stop edge and is static until the next one, so the logic can capture it on the reference falling edge.

## Cells and sizes

The TDC is spice/tdc.sp, built from three leaf cells.

| cell | contents | devices |
|---|---|---|
| tdc_taps | two input inverters (2 + 2, 4 + 4 fins), eight tap inverters (2 + 2 fins), per tap a gate-capacitance load of 5 + 5 fins a unit, a bank copy of 0.028 of a ring node a unit on c5..c2, and a fixed capacitor for the mean of c1 and c0 | 68 |
| tdc_stop | NAND replica (p5 device 4 + 4 fins, win device 8 fins in the stack), a load of 30 + 30 fins of gate capacitance and 0.316 of a ring node's bank on c5..c0, and the 6 + 6 fin clock inverter | 14 |
| tdc_flop | positive-edge TSPC flop with a static output (13 devices), eight of them | 104 |

The whole TDC has 186 devices.

The reasons for the less obvious sizes are these:

- The taps fall when start arrives, so a tap that arrives after the clock edge takes the flop input from high to low. While clk is high the TSPC input stage can only pull x low, which needs a rising input, so the late tap cannot reach the flop. With rising taps the late taps corrupted the flops whose old value was one.
- The PMOS of the input stage that is gated by clk (N2 in tdc_flop) is an sram device. It turns on only after the evaluation foot is off while clk falls, because otherwise a tap that fell during the clock-high phase discharged y on the slow falling clock edge and flipped the output.
- The output keeper is a pair of 1-fin sram devices, against a 2-fin output stage. It holds q for the whole reference cycle, which a plain TSPC flop cannot do because its output floats while clk is low.
- The p5 device of the replica is 4 + 4 fins, the largest load the ring node may carry. The win device is 8 fins so that the stack is nearly as strong as a single 4-fin device.
- The tap and replica loads copy the ring node in the same ratio of gate capacitance to bank capacitance, so that the ratio of each tap step to the stage delay holds over the bands. The two lowest coarse bits are left out of the taps to save 16 switches and are replaced by their mean.

## Testbench

benches/tdc.py runs the DCO (spice/dco.sp) with the loads of the loop on p1 to p4, pulse_gen with inj_en high, an inj_nmos whose drain is kept off the ring, and the real retime_ff on pulse_copy. The ring runs free, and the reference edge of each bench cycle (three ring periods) is placed so that the pulse lands a chosen e before the ring's natural p1 edge. e is then measured from the waveforms exactly as the loop defines it (t0 is the pulse at the inj_nmos gate through vdd/2), so a reference edge that lands a little off its plan still gives a correct point. The loop holds e on the 1|2 boundary (SETPOINT_CODE 2), where e* = -3.5 ps, and that is the boundary the bench resolves finely.

Run it as follows.

```
cd /work/main
.venv/bin/python benches/tdc.py --corner tt --run-dir build/runs/tdc_tt
```

Every ngspice run starts from t = 0 with the same initial conditions, and the first bench cycle comes 0.3 ns after the start. The runs are these:

| run | length | purpose |
|---|---|---|
| tune_first, tune_second | 1.5 ns each, free ring | coarse code nearest 4.0 GHz |
| idle | 2.1 ns, window running, one reference edge | ring edges and period with the window load, delay from reference to pulse |
| coarse | 25 cycles | e from -16 to +26 ps in 1.75 ps steps |
| refine1 | one cycle at -16 ps, then the trials | split the wide brackets of the chosen boundaries |
| fine | one cycle at -16 ps, then a ladder | the set-point boundary to 0.1 ps, approached from below |
| check | one cycle at +26 ps, then one 1 ps below that boundary | the same boundary approached from above |

The coarse run places its reference edges from the idle run's edges, extrapolated with its period beyond them. Its measured e drifts from the plan by up to about 5 ps at the end of the run (tt), because the ring is still settling, so the achieved step is about 1.95 ps and the last point lies at +30.6 ps. Every later run repeats the coarse run's window pattern over its own length, so the ring repeats its edges, and each reference edge is placed against the coarse run's measured edge of the same cycle. At tt these edges agreed within 0.02 ps. The bench logs both deviations for every run.

A boundary m-1|m is bracketed by the highest e that read below m and the lowest e that read m or more. The refinement runs split the brackets of the two lowest and the two highest boundaries found to 1 ps, and the bracket of the set-point boundary to 0.5 ps, in one run unless a bracket is still more than a tenth over its width (at most three runs). The middle boundaries keep their coarse brackets of about 2 ps. The slope of the fit rests mostly on the outer boundaries, so this gives a quantisation error of the LSB of about 0.05 ps (one sigma), against 0.045 ps for 1 ps brackets everywhere. Every refinement run starts with a cycle at -16 ps (code 0) and then rises, so each trial is approached from below, as in the coarse sweep.

The fine run also starts at -16 ps and then rises through the set-point bracket in 0.1 ps steps, so its ladder is approached from below. setpoint_ps is the middle of the 0.1 ps gap that the ladder leaves. The check run then puts one cycle at +26 ps, which sets the flop of the set-point boundary, and one cycle exactly 1 ps (FINE_SPAN_PS) below setpoint_ps, which is thus approached from above. If that cycle still reads code 2, the flops' hysteresis is 1 ps or more and the bench fails with "no set-point boundary in the fine sweep", as the 21-point fine sweep of the earlier bench did at tt. The bench also fails when a conditioning cycle reads the wrong side, when the ladder leaves more than 0.15 ps open, when three refinement runs cannot narrow the brackets, or when fewer than three boundaries are found.

| figure | meaning |
|---|---|
| lsb_ps | slope of a straight line through the code boundaries |
| setpoint_ps | e at the 1|2 boundary approached from below, from the fine ladder |
| setpoint_error_ps | setpoint_ps minus -3.5 ps |
| lsb_over_stage | lsb_ps over the stage delay (ring period over 10) |
| monotonic | 1 if the code never falls as e rises, over every cycle of every run |
| power_mw | TDC supply energy a cycle over the coarse run, times 250 MHz |

### Run time and step

The sweeps use trap integration (the ngspice default) with reltol=1e-4, a 0.1 ps print step and a 2 ps step cap. The time step is set by the cap almost everywhere, so reltol costs little. The tune runs only pick a whole coarse code and use a 4 ps cap. A 4 ps cap failed in the idle run at tt with "Timestep too small" at the reference edge, and 3 ps was not tried on the sweeps.

`--max-step` reruns the sweeps at another cap. This was done once at tt with 0.5 ps and 1 ps (build/runs/tdc_cpu/cap_0.5p and cap_1p), with earlier drafts of this sequence that differ only in which brackets were refined and where the check cycle sat. The set-point boundary approached from below came out as follows.

| step cap | set-point boundary from below | lies between | CPU at tt |
|---|---|---|---|
| 0.5 ps | -3.47 ps | -3.52 and -3.42 ps | 1068 s |
| 1 ps | -3.42 ps | -3.45 and -3.39 ps | 495 s |
| 2 ps | -3.35 ps | -3.40 and -3.30 ps | 266 to 275 s |

The 2 ps cap thus moves the set-point by about +0.12 ps against 0.5 ps, a little more than the 0.1 ps step of the ladder, and the free-running period by about +0.09 ps. The 2 ps cap was kept because a 1 ps run takes about 500 s of CPU, over the 5 minutes that one job may take in CI. Set MAX_STEP to "1p" if the bias matters more than the run time.

The CPU times were taken with `/usr/bin/time` around the bench command, one job at a time, while other jobs shared the machine.

| version | CPU at tt (user) | run |
|---|---|---|
| 43 plus 21 cycles, ring run before each sweep, 0.5 ps cap | about 60 minutes, estimated | benches/tdc.py before this change, build/runs/tdc_cpu/before |
| present sequence, 2 ps cap | 266 s and 275 s in two runs (plus about 1 s system) | build/runs/tdc_cpu and build/runs/tdc_cpu/final |

The old bench was stopped after 20 minutes, 34 ns into its first ring run. The estimate takes its measured rate (about 30 s of CPU for each simulated nanosecond at the 0.5 ps cap) over the 119 ns that its seven runs simulate.

## Results

Every figure below comes from the schematic netlists, at tt (0.70 V, 25 °C), with the 2 ps cap (build/runs/tdc_cpu). The tune chose coarse code 17, and the ring period with the window running was 247.8 ps.

| boundary | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| e (ps) | -7.31 | -3.20 | -0.01 | 3.91 | 7.85 | 11.80 | 15.25 | 18.23 |
| bracket (ps) | 0.99 | 0.53 | 1.96 | 1.97 | 1.98 | 1.98 | 0.94 | 1.04 |

The fit through these boundaries gives an LSB of 3.70 ps (0.149 of a stage delay). The fine ladder puts the set-point boundary, approached from below, at -3.35 ps (between -3.40 and -3.30 ps), 0.15 ps above e*. The check cycle at -4.40 ps, approached from above, still read code 2, so the bench fails at tt with "no set-point boundary in the fine sweep" and prints no figures. With the 0.5 ps cap, a check cycle at -4.69 ps (1.22 ps below that run's boundary) read code 1, and that run printed lsb_ps 3.733, setpoint_ps -3.470, setpoint_error_ps +0.030, lsb_over_stage 0.1507, monotonic 1 and power_mw 0.0067 (build/runs/tdc_cpu/cap_0.5p, which refined every boundary). The hysteresis of the set-point boundary at tt therefore lies between about 1.05 ps (2 ps cap) and 1.2 ps (0.5 ps cap).

ss and ff have not been run with this sequence. An earlier version of the bench, which resolved the 3|4 boundary, gave an LSB of 3.60 ps at tt and 3.83 ps at ss (build/runs/tdc_tt and tdc_ss).

## Open items

- The flop settles a marginal decision towards its old output, so a boundary approached from above lies lower than the same boundary approached from below. At tt the hysteresis of the set-point boundary lies between about 1.05 and 1.2 ps, just over the 1 ps that the check allows. A stronger evaluation stage or a weaker keeper should narrow this, and it must be checked against the hold of the output.
- In the first ss run the set-point (then the 3|4 boundary) sat 4.0 ps high, so the stop path was short by about 4 ps there. At ss the ring needs only code 5, so the bank copies add little and the balance rests on transistor delays that do not cancel yet. ff has not been run. The set-point must hold within 1.5 ps at ss and ff and at N = 13, 16 and 19, with 15 mV of mismatch, which needs the bench at other coarse codes and a seeded mismatch loop.
- The tracking of the LSB over the coarse bands has not been measured yet. It rests on the tap and replica loads copying the ring node in the DCO's present ratio, so they must follow any change of dco_stage.
