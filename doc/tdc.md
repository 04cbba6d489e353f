# TDC

The TDC measures, once per reference cycle, how far the ring's natural falling edge on p1 lies behind the injection pulse. Its start input is pulse_copy from pulse_gen, and its stop input is p5 of the ring, gated by the window. The result is an 8-bit thermometer word t7..t0 that holds for the whole reference cycle. A slow ring (larger e) gives more ones.

Eight taps are made in parallel from one buffered copy of start. Tap i is an inverter loaded by i + 1 units, and one unit is a scaled copy of a ring node: gate capacitance for the node's fixed part and a copy of the coarse bank on c5..c2 for its switched part. The tap step therefore stays a fixed fraction of the ring stage delay over the bands and corners. The stop path is a NAND replica of the ring stage with its own coarse bank, followed by the clock inverter of eight flops. The loop holds e on the 1|2 boundary, e* = -3.5 ps.

Two start-delay DACs sit in the start path ahead of the taps. The dither DAC (u2..u0) comes first. Bit j switches 2^j whole copies of the tap unit on a node that is built as a tap scaled up, so each step is about 1/8 of an LSB at every band and corner and the eight steps span about 7/8 of an LSB. The DAC holds no charge from one pulse to the next, so the delay of a code does not depend on the code before it. The trim DAC (d5..d0) comes second, with 63 steps of about 0.44 ps at tt (±14 ps about mid-scale), which the sequencer uses to hold A(e*) at 4.5 ps in LOCKED, so the set-point that matters is the one at the trimmed code. A higher code of either DAC delays the start, which lowers the reading. The stop path passes copies of both DAC stages at fixed codes, so their delay cancels against the start path at every corner.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| start | in | pulse_copy from pulse_gen, rising at t0 (4 + 4 fins of load) |
| stop | in | p5 of the ring (4 + 4 fins of load) |
| win | in | window from the window flop, high from t0 - 0.4 T to t0 + 0.6 T |
| c5..c0 | in | coarse code of the DCO |
| d5..d0 | in | trim code, 32 at mid-scale |
| u2..u0 | in | dither code, stepped by the logic over a period of 8 cycles |
| t7..t0 | out | thermometer word, t0 is the first tap |

Code k is the number of ones in t7..t0. The word changes a few tens of picoseconds after the stop edge and is static until the next one.

## Cells and sizes

spice/tdc.sp places these cells. The start path is start, tdc_dither, tdc_trim, then tdc_taps. The stop path is stop, a tdc_dither held at u = 4, a tdc_trim held at d = 41, then tdc_stop.

| cell | contents | devices |
|---|---|---|
| tdc_dither | inverters of 4 + 4 and 8 + 8 fins into a 13 + 13 fin driver on node loaded, which carries 28 tap units held on. Bit j (2^j units) adds the gate part of its units (5 + 5 fins a unit) with source and drain on local drivers un_j and up_j (2 + 2 fins a unit), and the bank copy of its units (c5..c2 and the mean of c1 and c0, switched as in the taps) behind a 1 + 1 fin pass gate a unit. An 8 + 2 fin receiver and a 4 + 4 fin inverter drive out | 52 FinFETs, 20 capacitors |
| tdc_trim | 2 + 2 fin inverter whose output carries a PMOS gate load of 2, 4, 8, 16, 32 and 64 fins for d0..d5, each with its source and drain on a local buffer of its bit | 32 |
| tdc_taps | two input inverters, eight tap inverters with loads of 1 to 8 units | 68 |
| tdc_stop | NAND replica with a load of 0.316 of a ring node's bank, and the clock inverter | 14 |
| tdc_flop | positive-edge TSPC flop with a static output and two latching pull-ups on x and y, eight of them | 120 |

The whole TDC has 372 FinFETs, two of them a 2 + 2 fin dummy load on the trim output that matches the NAND input that the stop copy of the trim drives.

Several sizes need a reason:

- The dither's gate parts are switched through their source and drain, as the DCO's fine bank is, so the loads never float. A bank copy cannot be switched that way, because a capacitor whose far plate is held at either rail still loads the node. Each bank copy therefore sits behind a pass gate. While the bit is off the pass gate stays off at any level of its plate, so the copy keeps no charge that the next start edge could see. The dither built before had its loads on a node that a single switch grounded, and a bit turned off just after the return edge left that node at ground, which made codes 2, 1 and 3 start 0.57 to 1.24 ps late in the loop.
- Node loaded carries 28 tap units held on besides the switched ones, so it falls at about the rate of a mean tap edge. A tap's delay grows faster than its load, because the flop's input responds to the slope as well, and the dither only follows the band as the LSB does when its node has a tap's edge. Without the held units (20 fins of drive) the span was 1.01 LSB at ss and 0.75 LSB at ff (DAC runs build/runs/i14_trials/E_ss and E_ff).
- The driver of loaded has 13 fins, 6.5 times a tap driver rather than 8 times. A unit switched through its source, drain and pass gate counts about 0.8 of a tap unit, because its overlap and fringe capacitance stay on, so 16 fins gave a span of 0.66 LSB at ff (i14_trials/K_ff).
- The pass gates have 1 + 1 fins a unit. At 2 + 2 fins their junctions, which do not follow the band, spread the span from 0.81 LSB at ff to 0.96 LSB at ss (i14_trials/H_ff and H_ss, 16 fins of drive).
- The receiver on loaded (8 + 2 fins) switches early in the fall, as the flop's input PMOS does on a tap. With a 4 + 4 fin receiver the span ran 17 % wider at ss than at ff, against 14 % (i14_trials/L_ss, L_ff, K_ss and K_ff).
- out is driven by an inverter of its own, because the trim stage turns a slower input edge into about 2.4 times the delay (2.8 ps of dither at start_u gave 6.9 ps at start_t in i14_trials/p1_tt).
- The trim loads take their channel charge from their source and drain. Fed straight from the logic's kit buffer, that net moved on every edge and the step depended on the buffer's drive (0.40 ps a step at tt, against 0.45 ps behind the local buffers below). Each bit now has its own buffer with one fin for every 4 load fins.
- The stop copy of the trim is held at d = 41 and not at mid-scale. At equal codes and with the first flop the set-point sat at +0.10 ps at tt, 3.6 ps high, because the stop copies, which see p5's edge rather than pulse_copy's, run faster than the start path's DACs. The flop's latching pull-ups (below) then moved the decision about 5 ps later. The sixth trim bit's 64-fin load, which both copies carry even when it is off, delays the stop copy about 2.7 ps more than the start path (run build/runs/trim6_probe, TDC copies side by side on one ring), so the copy sits 9 codes above mid-scale rather than 15. That leaves the untrimmed set-point 0.5 ps high at tt and the trim codes at 26 to 35 over the corners.
- In the flop's output pull-down, the clock device N9 sits next to q and the y device N8 next to ground. In the other order the node between them took the old q during the precharge and, emptied at the clock edge, kicked y down through N8's gate. A marginal decision then followed the old output, with 1.1 ps of hysteresis at tt.
- Two 1-fin sram pull-ups cross-couple x and y (N14 holds y up while x is low, N15 pulls x up once y falls). Without them a marginal y drifted down for the whole clock phase and rested halfway, where the keeper on q decided in favour of the old output. Both are the weakest device of the kit, because each fin of pull-up on y moves the decision later.

## Testbench

benches/tdc.py runs the DCO with the loads of the loop on p1 to p4, pulse_gen, an inj_nmos whose drain is off the ring, and the real retime_ff on pulse_copy. The static codes come through kit buffers. Run it as follows.

```
cd /work/main
make netlists
.venv/bin/python benches/tdc.py --corner tt --run-dir build/runs/tdc_tt
```

The bench first tunes the coarse code nearest 4.0 GHz and the bands for N = 13, 16 and 19. A DAC run then starts eight copies of pulse_gen and the TDC from one reference edge, with no ring and the stop held low, and times the rise of each flop's input stage (node x through vdd/3) after its own start edge. The trim step is the mean shift from d = 0 to d = 63 over 63, and the dither span is the shift from u = 0 to u = 7 over the LSB of the same copy. The copies at N = 13 and 19 run at tt only. Every bit of the word drives a kit buffer (HB1xp67) and a wire load, as t7..t0 do in the core.

A memory run follows at N = 16. It steps u through the logic's bit-reversed order (0, 4, 2, 6, 1, 5, 3, 7), starting from code 7 and holding each code for two pulses, on two copies of pulse_gen and the TDC. The codes move through kit buffers after each fall of the reference, as ctrl moves them, 20 ps after it on one copy (u crosses about 15 ps after pulse_copy falls at tt, at the start path's return edge) and 150 ps after it on the other. dither_memory_ps is the difference of largest size between the first pulse after a change and the second pulse at the same code, where a positive value means a late start after the change. The reference cycles of this run are 0.5 ns long to keep its CPU time down. Note that this understates a memory that builds up over a full 4 ns cycle: the dither built before read 0.23 ps here (codes 0, 1, 2 and 3 late, run build/runs/i14_trials/old_memory_tt, the dither of commit cc9d528), against 0.57 to 1.24 ps in the loop.

The sweeps then hold d = 32 and u = 4. Each reference cycle is three ring periods long, and the reference edge is placed so that the pulse lands a chosen e before the ring's natural p1 edge, with e measured from the waveforms as the loop defines it. The coarse run steps e from -16 to +26 ps, refinement runs split the outer brackets to 1 ps and the set-point bracket to 0.5 ps, and a fine ladder rises through the set-point in 0.1 ps steps. Every cycle up to here is approached from below. A check run then starts at +26 ps and comes down through the set-point in 0.25 ps steps to 0.75 ps below it, and a second check run goes on to 4 ps below in 0.5 ps steps only if the first never read code 1. The 0.25 ps steps give the hysteresis to about ±0.13 ps, so it can read a little below zero. The sweeps run with a 2 ps step cap, and with 1.6 ps at ff, where 2 ps stopped a refinement run. A run that stops on a too-small time step is run again at 0.8 of the cap, and every later sweep keeps the smaller cap. The sweeps place their reference edges on the ring edges of an earlier run, which move with the cap, so a sweep that had to shrink the cap starts all the sweeps again from the idle run.

The bench then settles the trim as the sequencer does. It picks the code d whose boundary lies nearest e* = -3.5 ps, from the untrimmed boundary and its own trim step (a higher d moves the boundary up by one step), and runs a ladder that rises from -16 ps and then through the predicted boundary in 0.1 ps steps, 0.4 ps to either side. If that ladder misses the boundary, a ladder of 0.5 ps steps over 2.5 ps to either side and a 0.1 ps ladder about its bracket follow. At tt the bench also tunes the ring to the bands of N = 13 and 19 and places the windows from an idle run at each. There it reads the boundary with a 0.5 ps ladder over 4 ps to either side of e* at the code chosen for N = 16, settles the trim again from that reading, and reads the boundary at the new code as for N = 16, because the sequencer trims at the N that the loop runs. If the ladder at the code of N = 16 misses the boundary, it is run again on its own ring edges, because the first rungs at a new band land up to 2.8 ps off the plan while the ring settles, and then 8 ps above and 8 ps below e*.

| figure | meaning |
|---|---|
| trim_step_ps, trim_range_ps | trim step and the shift from d = 0 to 63 |
| dither_span_lsb | shift from u = 0 to 7 at N = 16, in LSB |
| dither_span_lsb_n13, dither_span_lsb_n19 | the same at N = 13 and 19 (tt only) |
| dither_memory_ps | largest difference between a code's start delay just after a change and with the code held |
| lsb_ps | slope of a straight line through the code boundaries |
| setpoint_untrimmed_ps | e at the 1\|2 boundary approached from below, at d = 32 |
| hysteresis_ps | setpoint_untrimmed_ps minus the same boundary approached from above |
| trim_code | the code d that the bench chose |
| setpoint_ps, setpoint_error_ps | e at the 1\|2 boundary at trim_code, and its distance from -3.5 ps |
| trim_code_n13, setpoint_error_ps_n13 | trim code and set-point error at N = 13 (tt only) |
| trim_code_n19, setpoint_error_ps_n19 | the same at N = 19 (tt only) |
| lsb_over_stage | lsb_ps over the stage delay (ring period over 10) |
| monotonic | 1 if the code never falls as e rises, over every rising cycle |
| power_mw | TDC supply energy a cycle over the coarse run, times 250 MHz |

## Results

Every figure below comes from the schematic netlists, with junctions on every FinFET, the DAC and memory runs capped at 1 ps and the sweeps at 2 ps (1.6 ps at ff). The runs are build/runs/i14_tdc_tt, i14_tdc_ss and i14_tdc_ff (signoff sim, one corner each). CPU times were taken with other jobs on the machine.

The bench chose coarse code 20 at tt, 6 at ss and 44 at ff, and coarse codes 30 and 13 for N = 13 and 19 at tt.

| figure | tt | ss | ff |
|---|---|---|---|
| trim_step_ps | 0.441 | 0.529 | 0.410 |
| trim_range_ps | 27.75 | 33.34 | 25.85 |
| dither_span_lsb (N = 16) | 0.867 | 0.936 | 0.826 |
| dither_span_lsb_n13 | 0.834 | not run | not run |
| dither_span_lsb_n19 | 0.902 | not run | not run |
| dither_memory_ps | -0.002 | -0.005 | -0.002 |
| lsb_ps | 3.882 | 3.985 | 4.005 |
| setpoint_untrimmed_ps | -1.84 | +2.86 | -3.86 |
| hysteresis_ps | 0.14 | 0.16 | 0.14 |
| trim_code | 28 | 20 | 33 |
| setpoint_ps | -3.58 | -3.48 | -3.41 |
| setpoint_error_ps | -0.08 | +0.02 | +0.09 |
| trim_code_n13, setpoint_error_ps_n13 | 32, +0.18 | not run | not run |
| trim_code_n19, setpoint_error_ps_n19 | 24, +0.05 | not run | not run |
| lsb_over_stage | 0.155 | 0.160 | 0.160 |
| monotonic | 1 | 1 | 1 |
| power_mw | 0.0289 | 0.0215 | 0.0390 |
| CPU (cpu_s) | 1131 s | 590 s | 742 s |

The dither spans 0.83 to 0.94 LSB over the corners and bands, inside 7/8 LSB ± 10 %, and no code starts more than 0.01 ps away from its held delay after a change. The span still follows the band less than the LSB does, so it is widest at ss (coarse code 6) and narrowest at ff (code 44), 2.5 % and 4.5 % inside the limits. The LSB is about 3.9 to 4.0 ps, against 3.6 to 3.7 ps before the junctions.

Together, the junctions and the new dither moved the untrimmed set-point up by 1.2 ps at tt, 3.0 ps at ss and 0.7 ps at ff against the runs before them (trim6_tdc_tt, _ss and _ff), and the two were not run apart. The trim codes came down to 20 at ss and 28 at tt. That leaves 20 codes (10.6 ps) below the ss code for mismatch, against 26 before. The power doubled or more, because the stop path's copy of the dither, whose node carries 28 tap units held on and four switched on, switches on every edge of p5. The bench's power_mw counts three ring periods a reference cycle, so the TDC draws more in the core, where a reference cycle holds 16 periods.

## Open items

- The dither's span still follows the band less than the LSB does, so it is widest at ss, where the coarse code is lowest, and narrowest at ff. The margins to 7/8 LSB ± 10 % are a few percent at ss and ff (Results).
- The set-point has not been run at ss and ff for N = 13 and 19, and the crossings below were run with the five-bit trim and the dither built before.
- Under 15 mV mismatch (run build/runs/i14_mismatch_tt, with the new dither) every seed trims to within 0.21 ps of e* and setpoint_trimmed_3sigma_ps is 0.36 ps, but seed 10 takes d = 0, the bottom of the range. That bench holds the ring at c = 17 and f = 76, which runs at 4.26 GHz since the DCO was re-cut for the junctions, and its nominal boundary sits at +2.75 ps. The Mismatch section below still gives the runs before the new dither.
- The bench takes 1131 s of CPU at tt, 590 s at ss and 742 s at ff, against the 6 minutes planned for a corner. The memory run costs about 150 s of it, and the rest grew with the larger dither and the kit buffers on t7..t0.
- The TDC's power in the core has not been measured. The stop path's copy of the dither switches on every ring period there, five times as often as in this bench.

## Mismatch

benches/mismatch.py gives every FinFET of the TDC, of pulse_gen and inj_nmos, and of the ring stage from p5 to p1 its own threshold offset. The offset is the BSIM-CMG instance parameter delvtrand, drawn from a normal distribution of 15 mV sigma and set by an ngspice `alter` before each run. The sigma is the same for every device whatever its fin count, which is pessimistic for wide devices such as the 30-fin loads of tdc_stop. The draws come from numpy's `default_rng` with the fixed seeds 1 to 20, one draw a device in the sorted order of the device names. The bench runs at tt only, with the ring codes of 4.0 GHz there (c = 19, f = 71). Run it as follows.

```
.venv/bin/python benches/mismatch.py --corner tt --run-dir build/runs/mm7_tt
```

To run other seeds, add `--seed-list` followed by them (for example `--seed-list $(seq 21 40)`). Note that a device added to any of these cells changes the offset that every device after it in name order draws, so a change that adds devices must also be judged on a second set of seeds.

The set-point is found on a deck of its own, which costs far less than the tdc bench's ring. A source drives p5 through three ring stages, so that p5 carries a ring edge and its loads, and the stage from p5 to p1 drives p1 as it does in the ring. Each 250 ps cycle holds one reference edge into pulse_gen and one TDC decision, and e is read from the p1 fall and the pulse as the loop defines it. Every decision follows a cycle that read code 1 or below, so the boundary is the one approached from below. A first ladder of four cycles about the nominal boundary, then ladders that split the bracket or step outward, narrow the boundary to about 0.5 ps. Each run starts from the state of a settled nominal run and begins with one cycle 8 ps below its first point, because the first cycle after a restart lands about 0.5 ps off its plan.

This deck's p5 to p1 delay runs about 0.45 ps short of the ring's, so every boundary is moved by the difference between the two delays of its own seed. The ring's delay comes from the advance run in the injector's mismatch section.

The trim step of each seed is the shift of the tap1 edge from d = 0 to d = 63, over 63, on two copies of the start path (dither, trim, dummy load and taps) that carry the seed's offsets. The bench takes the d that puts the boundary nearest e* = -3.5 ps at that step, as the trim in LOCKED would if it aimed at e*, and flags a seed whose d falls outside 0 to 63. The trim in the logic aims at A(e*) instead, which this bench does not model.

| figure | meaning |
|---|---|
| setpoint_nominal_ps | 1\|2 boundary without offsets on this deck |
| setpoint_3sigma_ps | three sample standard deviations of the boundary over the seeds, untrimmed (d = 32) |
| setpoint_trimmed_worst_ps | largest distance of a trimmed boundary from e* |
| setpoint_trimmed_3sigma_ps | mean distance of the trimmed boundaries from e* plus three standard deviations |
| trim_out_of_range | seeds whose trim code would leave 0 to 63 |

The row setpoint_mismatch reads setpoint_trimmed_3sigma_ps against ±1.5 ps, as the set-point budget is stated at 3 sigma, and spur_mismatch reads spur_worst_dbc against -30 dBc. Within the trim's range the residual is a rounding of at most half a step plus half the 0.5 ps bracket, which is bounded and not normal, so setpoint_trimmed_worst_ps is printed beside the 3-sigma figure.

### Results

With junctions on every device, the dither built from tap units and the pulse timed by ring stages, seeds 1 to 20 give the figures below (run build/runs/i14_mismatch_tt of branch i14-junctions, schematic with junctions, ring at c = 19, f = 71, 4.0 GHz).

| figure | seeds 1 to 20 | before the junctions |
|---|---|---|
| setpoint_nominal_ps | +2.91 | -3.30 |
| setpoint_3sigma_ps | 13.3 | 13.6 |
| setpoint_trimmed_worst_ps | 1.23 | 0.20 |
| setpoint_trimmed_3sigma_ps | 0.96 | 0.40 |
| trim_out_of_range | 1 (seed 6) | 0 |
| spur_worst_dbc | -33.2 | -34.4 |

Both rows are met, but the nominal boundary on this deck moved 6.2 ps up, so the trim codes run from 0 to 37 and seed 6 (untrimmed at +12.25 ps) stops at d = 0, 1.23 ps from e*. On the TDC bench the untrimmed boundary moved the other way at tt (from +0.46 to -1.84 ps), and the cause of the difference between the two decks has not been found. The stop copy's trim code, which sets where the untrimmed boundary sits, was not re-centred.

### Results before the junctions

The figures below come from the schematic netlists at tt, with the six-bit trim and its stop copy held at d = 41. Seeds 1 to 20 are CI's set (run build/runs/trim6_mm_tt, through signoff sim, 482 s of CPU), and seeds 21 to 40 were run from the script with `--seed-list` (build/runs/trim6_mm_tt_b, 387 s). The five-bit column is the trim before the sixth bit (seeds 1 to 20 in build/runs/mm7_final, seeds 21 to 40 in a clone's run mm2_old_b).

| figure | seeds 1 to 20 | seeds 21 to 40 | five-bit trim, 1 to 20 and 21 to 40 |
|---|---|---|---|
| setpoint_nominal_ps | -3.30 | -3.30 | -3.29 |
| setpoint_3sigma_ps | 13.6 | 10.1 | 10.9, 9.19 |
| setpoint_trimmed_worst_ps | 0.20 | 0.19 | 5.26, 0.22 |
| setpoint_trimmed_3sigma_ps | 0.40 | 0.33 | 3.81, 0.40 |
| trim_out_of_range | 0 | 0 | 1 (seed 12), 0 |
| spur_worst_dbc | -34.4 | -34.6 | -34.6, -34.5 |

Every seed trims to within 0.20 ps of e*, with trim steps of 0.39 to 0.46 ps and codes from 14 to 62. Seed 12 still puts the untrimmed boundary lowest, at -16.0 ps, and takes d = 62, one code from the top, so the worst seed has little margin. Seed 23 (d = 51) and seed 3 (d = 14) would also have needed more than the five-bit trim's reach.

The new devices redraw the offset of every device after them in name order, so seeds 1 to 20 were also run with every older device on the offset it drew before the sixth bit and the ten new devices drawn from a stream of their own (build/runs/trim6_legacy, a script that wraps the bench). Seed 12 then reads -17.1 ps, needs more than d = 63 and ends 1.04 ps from e*. Over the 20 seeds the spread is 13.3 ps untrimmed and 0.83 ps trimmed at mean plus 3 sigma. The sixth bit therefore adds spread of its own, up to 3 ps at single seeds (seed 11), because its 64-fin load and 16-fin buffer take the same 15 mV as a 1-fin device.

Seed 12's offsets on the 14 devices of tdc_stop alone move its boundary by 4.8 ps (run build/runs/mm7_s12stop, five-bit trim). With offsets on the TDC's own devices alone, setpoint_3sigma_ps was 10.3 ps, and with offsets on the ring stage, pulse_gen and inj_nmos alone 4.1 ps (build/runs/mm7_only_tdc and mm7_only_ring, five-bit trim). The bench's `--only` option takes the device name prefixes for such runs. The mismatch on the ring stage from p5 to p1 also moves its own delay by -2.7 to +1.9 ps, because its 93-fin gate loads take the same 15 mV as its 1-fin switches.

## Crossings

The testbench was also run once at the four corner crossings of the Corner crossings page. All
figures come from the schematic, with the sweeps capped at 2 ps at the ss crossings and 1.6 ps at
the ff ones.

| crossing | corner, vdd, temp, passives | lsb_ps | setpoint_untrimmed_ps | trim_code | trim_step_ps | setpoint_error_ps | hysteresis_ps | dither_span_lsb | CPU (s) | run folder |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 0.665 V, 0 C, 1.2 | 3.336 | +1.47 | 6 | 0.477 | +0.16 | 0.05 | 0.668 | 233 | build/runs/cross_tdc_ss_cold |
| ff_hot_low | ff, 0.665 V, 105 C, 0.8 | 3.626 | -5.06 | 19 | 0.483 | -0.09 | 0.11 | 0.873 | 255 | build/runs/cross_tdc_ff_hot_low |
| ss_fast_rc | ss, 0.665 V, 105 C, 0.8 | 3.742 | -1.05 | 11 | 0.533 | -0.25 | 0.08 | 0.742 | 232 | build/runs/cross_tdc_ss_fast_rc |
| ff_slow_rc | ff, 0.735 V, 0 C, 1.2 | 3.631 | -4.85 | 19 | 0.417 | -0.06 | 0.12 | 0.863 | 251 | build/runs/cross_tdc_ff_slow_rc |

The trimmed set-point holds within 0.26 ps of e* at every crossing, and the array stays monotonic.
These runs used the five-bit trim, whose codes the table gives. Note that ss_cold moves the
untrimmed boundary to +1.47 ps, 2.3 ps above ss, which left only 6 codes (2.9 ps) below the trim
code for mismatch. With the sixth bit the ss code is 26 (13.6 ps below it), and the crossings
have not been run again. No mismatch seeds were run at the crossings.
