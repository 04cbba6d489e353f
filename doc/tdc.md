# TDC

The TDC measures, once per reference cycle, how far the ring's natural falling edge on p1 lies behind the injection pulse. Its start input is pulse_copy from pulse_gen, which rises with the pulse. Its stop input is p5 of the ring, gated by the window from the window flop. The result is an 8-bit thermometer word t7..t0 that holds for the whole reference cycle. A slow ring (larger e) gives more ones.

Eight taps are made in parallel from one buffered copy of start. Tap i is an inverter loaded by i + 1 units of load, and one unit is a scaled copy of a ring node: gate capacitance for the node's fixed part and a copy of the coarse bank on c5..c2 for its switched part. The step from one tap to the next is thus meant to stay a fixed fraction of the ring stage delay at every band and corner, which keeps the loop gain of the FTL independent of N and corner. A chain of inverters cannot do this, because a single inverter already takes about 3 to 4 ps with no load, so its delay would follow the transistors and not the bank.

The stop path is a NAND of p5 and win, loaded by a copy of a ring node (gate capacitance and all six coarse bits). Its output stop_b falls near the natural p1 edge, and an inverter turns it into the rising clock of eight TSPC flops. The replica is heavier than a ring stage so that its delay contains the ring stage plus the first four taps, both in proportion to the bank. The 3|4 code boundary then sits at e* = 3.5 ps.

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

benches/tdc.py runs the DCO (spice/dco.sp) with the loads of the loop on p1 to p4, pulse_gen with inj_en high, an inj_nmos whose drain is kept off the ring, and the real retime_ff on pulse_copy. The ring runs free, and the reference edge of each bench cycle is placed so that the pulse lands a chosen e before the ring's natural p1 edge. e is then measured from the waveforms exactly as the loop defines it (t0 is the pulse at the inj_nmos gate through vdd/2). Before each sweep the bench runs the ring once with the same window pattern and no reference, to find the natural edges it aims at.

The bench first finds the coarse code nearest 4.0 GHz, then sweeps e from -16 to +26 ps in 1 ps steps and then from -1 to +1 ps about the 3|4 boundary in 0.1 ps steps. Run it as follows.

```
cd /work/main
.venv/bin/python benches/tdc.py --corner tt --run-dir build/runs/tdc_tt
```

| figure | meaning |
|---|---|
| lsb_ps | slope of a straight line through the code boundaries |
| setpoint_ps | e at the 3|4 boundary, from the fine sweep |
| setpoint_error_ps | setpoint_ps minus 3.5 ps |
| lsb_over_stage | lsb_ps over the stage delay (ring period over 10) |
| monotonic | 1 if the code never falls as e rises over both sweeps |
| power_mw | TDC supply energy a cycle times 250 MHz |

## Results

Every figure below comes from the schematic netlists, with the bench run named in the table.

| corner | coarse code | ring period | lsb_ps | setpoint_ps | setpoint_error_ps | lsb_over_stage | monotonic | power_mw | run |
|---|---|---|---|---|---|---|---|---|---|
| tt 0.70 V 25 C | 17 | 247.7 ps | 3.60 | 3.12 | -0.38 | 0.145 | 0 | 0.0067 | benches/tdc.py, build/runs/tdc_tt (coarse.raw, fine.raw) |
| ss 0.665 V 105 C | 5 | 252.7 ps | 3.83 | 7.52 | +4.02 | 0.152 | 0 | 0.0052 | benches/tdc.py, build/runs/tdc_ss (coarse.raw, fine.raw) |

The rising coarse sweep of that run puts the boundaries at -6.5, -3.5, 0.5, 3.5, 7.5, 11.5, 14.5 and 18.5 ps for codes 1 to 8, with no bubbles. The fine sweep, which starts from a different old word, puts the 3|4 boundary 0.4 ps lower, so the combined sweeps are not monotonic (see Open items).

## Open items

- The flop settles a marginal decision towards its old output, which moves a boundary by up to about 1 ps with the history of the word. A stronger evaluation stage or a weaker keeper should narrow this, and it must be checked against the hold of the output.
- At ss the set-point sits 4.0 ps high, so the stop path is short by about 4 ps there. At ss the ring needs only code 5, so the bank copies add little and the balance rests on transistor delays that do not cancel yet. ff has not been run. The set-point must hold within 1.5 ps at ss and ff and at N = 13, 16 and 19, with 15 mV of mismatch, which needs the bench at other coarse codes and a seeded mismatch loop.
- The tracking of the LSB over the coarse bands has not been measured yet. It rests on the tap and replica loads copying the ring node in the DCO's present ratio, so they must follow any change of dco_stage.
