# TDC

The TDC measures, once per reference cycle, how far the ring's natural falling edge on p1 lies behind the injection pulse. Its start input is pulse_copy from pulse_gen, and its stop input is p5 of the ring, gated by the window. The result is an 8-bit thermometer word t7..t0 that holds for the whole reference cycle. A slow ring (larger e) gives more ones.

Eight taps are made in parallel from one buffered copy of start. Tap i is an inverter loaded by i + 1 units, and one unit is a scaled copy of a ring node: gate capacitance for the node's fixed part and a copy of the coarse bank on c5..c2 for its switched part. The tap step therefore stays a fixed fraction of the ring stage delay over the bands and corners. The stop path is a NAND replica of the ring stage with its own coarse bank, followed by the clock inverter of eight TSPC flops. The loop holds e on the 1|2 boundary, e* = -3.5 ps.

Two start-delay DACs sit in the start path ahead of the taps. The dither DAC (u2..u0) comes first. Its eight steps span about 7/8 of an LSB, and its units are scaled copies of a tap unit so that the step follows the LSB over the bands. The trim DAC (d4..d0) comes second, with steps of about 0.45 ps at tt, which the sequencer uses to hold A(e*) at 4.5 ps in LOCKED. A higher code of either DAC delays the start, which lowers the reading. The stop path passes copies of both DAC stages at fixed codes, so their delay cancels against the start path at every corner.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| start | in | pulse_copy from pulse_gen, rising at t0 (4 + 4 fins of load) |
| stop | in | p5 of the ring (4 + 4 fins of load) |
| win | in | window from the window flop, high from t0 - 0.4 T to t0 + 0.6 T |
| c5..c0 | in | coarse code of the DCO |
| d4..d0 | in | trim code, 16 at mid-scale |
| u2..u0 | in | dither code, stepped by the logic over a period of 8 cycles |
| t7..t0 | out | thermometer word, t0 is the first tap |

Code k is the number of ones in t7..t0. The word changes a few tens of picoseconds after the stop edge and is static until the next one.

## Cells and sizes

spice/tdc.sp places these cells. The start path is start, tdc_dither, tdc_trim, then tdc_taps. The stop path is stop, a tdc_dither held at u = 4, a tdc_trim held at d = 24, then tdc_stop.

| cell | contents | devices |
|---|---|---|
| tdc_dither | 4 + 4 fin inverter. Bit j carries 2^j units on a node m_j that a u_j switch (2, 4, 8 fins) grounds: an NMOS gate load (3, 5, 9 fins) and copies of c5, c4 and c3 of 0.375 of a tap unit each behind their own switches, with the mean of c2..c0 as a fixed capacitor | 17 FinFETs, 12 capacitors |
| tdc_trim | 2 + 2 fin inverter whose output carries a PMOS gate load of 2, 4, 8, 16 and 32 fins for d0..d4, each with its source and drain on a local buffer of its bit | 27 |
| tdc_taps | two input inverters, eight tap inverters with loads of 1 to 8 units | 68 |
| tdc_stop | NAND replica with a load of 0.316 of a ring node's bank, and the clock inverter | 14 |
| tdc_flop | positive-edge TSPC flop with a static output, eight of them | 104 |

The whole TDC has 276 FinFETs, two of them a 2 + 2 fin dummy load on the trim output that matches the NAND input that the stop copy of the trim drives.

Several sizes need a reason:

- The dither's u switches ground the far side of every load of their bit, so a bit that is off leaves its loads floating. The bank copies of one unit are 0.04 to 0.17 fF, close to the 0.15 fF of wire load on their switch node, so c3 and below would barely switch. Their sizes (0.375 of a tap unit, gate loads of 3, 5 and 9 fins) were set on the bench's DAC run, not derived.
- The trim loads take their channel charge from their source and drain. Fed straight from the logic's kit buffer, that net moved on every edge and the step depended on the buffer's drive (0.40 ps a step at tt, against 0.45 ps behind the local buffers below). Each bit now has its own buffer with one fin for every 4 load fins.
- The stop copy of the trim is held at d = 24 and not 16. With 16 the set-point sat at +0.10 ps at tt, 3.6 ps high, so the stop copies, which see p5's edge rather than pulse_copy's, run 3.6 ps faster than the start path's DACs there.

## Testbench

benches/tdc.py runs the DCO with the loads of the loop on p1 to p4, pulse_gen, an inj_nmos whose drain is off the ring, and the real retime_ff on pulse_copy. The static codes come through kit buffers. Run it as follows.

```
cd /work/main
make netlists
.venv/bin/python benches/tdc.py --corner tt --run-dir build/runs/tdc_tt
```

The bench first tunes the coarse code nearest 4.0 GHz and the bands for N = 13, 16 and 19. A DAC run then starts eight copies of pulse_gen and the TDC from one reference edge, with no ring and the stop held low, and times the rise of each flop's input stage (node x through vdd/3) after its own start edge. The trim step is the mean shift from d = 0 to d = 31 over 31, and the dither span is the shift from u = 0 to u = 7 over the LSB of the same copy. The copies at N = 13 and 19 run at tt only.

The sweeps then hold d = 16 and u = 4. Each reference cycle is three ring periods long, and the reference edge is placed so that the pulse lands a chosen e before the ring's natural p1 edge, with e measured from the waveforms as the loop defines it. The coarse run steps e from -16 to +26 ps, refinement runs split the outer brackets to 1 ps and the set-point bracket to 0.5 ps, and a fine ladder rises through the set-point in 0.1 ps steps. Every cycle up to here is approached from below. A check run then starts at +26 ps and comes down through the set-point in 0.25 ps steps to 1.75 ps below it, and a second check run goes on to 4 ps below in 0.5 ps steps only if the first never read code 1. The sweeps run with a 2 ps step cap. A run that stops on a too-small time step is run again with half the cap, and every later sweep keeps that cap, because the sweeps place their reference edges on the ring edges of the coarse run, which move with the cap.

| figure | meaning |
|---|---|
| trim_step_ps, trim_range_ps | trim step and the shift from d = 0 to 31 |
| dither_span_lsb | shift from u = 0 to 7 at N = 16, in LSB |
| dither_span_lsb_n13, dither_span_lsb_n19 | the same at N = 13 and 19 (tt only) |
| lsb_ps | slope of a straight line through the code boundaries |
| setpoint_ps, setpoint_error_ps | e at the 1\|2 boundary approached from below, and its distance from -3.5 ps |
| hysteresis_ps | setpoint_ps minus the same boundary approached from above |
| lsb_over_stage | lsb_ps over the stage delay (ring period over 10) |
| monotonic | 1 if the code never falls as e rises, over every rising cycle |
| power_mw | TDC supply energy a cycle over the coarse run, times 250 MHz |

The set-point is read untrimmed at d = 16. The trim that the loop would choose is not applied by the bench.

## Results

Every figure below comes from the schematic netlists, with the DAC run capped at 1 ps and the sweeps at 2 ps. The runs are build/runs/tdc_helper_tt, tdc_helper_ss and tdc_helper_ff.

The bench chose coarse code 17 at tt, 5 at ss and 39 at ff. At ff the idle run stopped on a too-small time step at 2 ps, so every sweep there ran at 1 ps.

| figure | tt | ss | ff |
|---|---|---|---|
| trim_step_ps | 0.447 | 0.538 | 0.415 |
| trim_range_ps | 13.85 | 16.67 | 12.88 |
| dither_span_lsb (N = 16) | 0.883 | 0.655 | 0.979 |
| dither_span_lsb_n13 | 0.817 | not run | not run |
| dither_span_lsb_n19 | 0.805 | not run | not run |
| lsb_ps | 3.649 | 3.762 | 3.747 |
| setpoint_ps | -3.684 | -2.216 | -5.006 |
| setpoint_error_ps | -0.18 | +1.28 | -1.51 |
| hysteresis_ps | 1.12 | 2.15 | 0.63 |
| lsb_over_stage | 0.147 | 0.149 | 0.150 |
| monotonic | 1 | 1 | 1 |
| power_mw | 0.0093 | 0.0074 | 0.0122 |
| CPU (cpu_s) | 224 s | 252 s | 391 s |

The set-point misses its ±1.5 ps row at ff by 0.01 ps untrimmed. The trim would take it back with d = 19 (three steps of 0.415 ps), but the bench does not apply it. At ff the bench also runs over the 300 s of CPU budgeted for a corner, because of the 1 ps cap.

## Open items

- The flops settle a marginal decision towards their old output. The 1|2 boundary read from above lies 1.12 ps below the one read from below at tt and 2.15 ps at ss, against the plan's 0.5 ps. The fix belongs to the flop.
- The dither does not hold 7/8 of an LSB over the corners. It tracks the bands at tt within about 5 %, but it spans 0.65 LSB at ss and 0.98 LSB at ff, because its units copy the tap unit only roughly (see the first reason above).
- The set-point has not been run at N = 13 and 19 or with mismatch, and the crossings have not been run.
