# Output buffer and clock-tree stub

The output buffer `outbuf` takes ring node p3 and drives the clock-tree stub through three inverters, each about four times the size of the one before. The count of inversions is odd, so `out` is the inverse of p3. The cell is the schematic cells/outbuf.sch and holds 6 devices.

| stage | NMOS fins | PMOS fins | reason |
|---|---|---|---|
| 1 | 4 | 3 | the only load outbuf puts on p3 (4+4 fins allowed) |
| 2 | 16 | 20 | fan-out 4 |
| 3 | 64 | 80 | fan-out 4 into the stub, far-end edge 16.5 ps at ss |

The first PMOS is one fin smaller than its NMOS because the DCO header holds the ring's high level near 0.64 V at tt (0.60 V at ss). The ring swing is therefore centred near 0.32 V, and an inverter that switches at vdd/2 reads p3 with a duty cycle of about 48 %. With 4+4 fins the far-end duty cycle sat 1.7 to 2.0 % high at every corner, and the smaller PMOS brings it within 0.3 %. The PMOS of stages 2 and 3 are 1.25 times their NMOS so that the far-end rise, the slower edge at ss, stays close to the fall.

## Clock-tree stub

The stub (spice/stub.sp) is a ladder of three sections of 50 ohm and 10 fF, written R\*{res_scale} and C\*{cap_scale}. Its far node (`far`) carries the inputs of 8 kit BUFx4_ASAP7_75t_R cells, and each buffer output carries 1 fF and a wire load. The ladder is itself the wire model, so its nodes get no further wire load.

The stub's vdd powers only the 8 buffers. Tie it to a source of its own so that their internal power stays out of the IP's power. When you place the stub in a deck, add a wire load `Cw_out` on the net between outbuf and the stub.

| cell | port | direction | description |
|---|---|---|---|
| outbuf | vdd | supply | IP supply |
| outbuf | vss | supply | ground |
| outbuf | in | input | ring node p3 |
| outbuf | out | output | clock into the stub, inverse of p3 |
| stub | vdd | supply | clock-tree supply, separate from the IP's |
| stub | vss | supply | ground |
| stub | in | input | outbuf output |

## Testbench

Run the testbench at one corner as follows.

```
cd /work/main && .venv/bin/python benches/outbuf.py --corner tt --run-dir build/runs/outbuf_tt
```

The deck contains the DCO at the codes for 4.0 GHz listed in `CODES` in benches/outbuf.py, with its codes and enable driven through HB1xp67_ASAP7_75t_R buffers. Node p1 carries the inj_nmos cell with its gate low, and p2, p4 and p5 carry inverters of the sizes planned for the window clock, the divider and the TDC replica. Outbuf on p3 drives the stub. The DCO, outbuf, stub and the rest each have a supply source of their own. The run lasts 4 ns at a step of at most 0.5 ps, and everything is measured after 1 ns. A run takes about 10 s, and the testbench exits non-zero when ngspice fails.

The ring is started from initial conditions with `uic`. An operating point with `.ic` failed at ss and 0 C, so it is skipped.

| figure | meaning |
|---|---|
| edge_ps | slower of the 20 to 80 % rise and fall at the stub's far node, worst cycle |
| duty_pct | duty cycle at the far node, at vdd/2 |
| duty_error_pct | distance of duty_pct from 50 |
| power_mw | mean power from outbuf's own supply over whole periods |
| power_with_ring_mw | power_mw plus the DCO's supply |
| freq_ghz, rise_ps, fall_ps | ring frequency and the two edges, for reference |

Note that power_mw counts outbuf's own switching and short-circuit current and the charge it puts into the ladder and the buffer inputs. It does not count the ring, which also charges outbuf's input gate, the buffers' internal power, the code buffers or the stand-in loads.

The limits are a far-end edge of at most 25 ps and a duty cycle of 50 ± 3 % at every corner, and 1.5 mW at 4.0 GHz at tt.

## Results

The figures below come from the schematic, with the DCO netlists current at the time of the runs.

| corner | temp (C) | freq_ghz | edge_ps | duty_pct | power_mw | power_with_ring_mw | run |
|---|---|---|---|---|---|---|---|
| tt | 25 | 4.016 | 10.37 | 49.99 | 0.099 | 0.302 | build/runs/outbuf_tt |
| ss | 105 | 4.017 | 16.51 | 49.98 | 0.099 | 0.226 | build/runs/outbuf_ss |
| ff | 0 | 3.997 | 6.89 | 50.11 | 0.102 | 0.412 | build/runs/outbuf_ff |

The same codes at the other end of each corner's temperature range move the ring by up to 10 %, and the buffer still holds its margins.

| corner | temp (C) | freq_ghz | edge_ps | duty_pct | power_mw | run |
|---|---|---|---|---|---|---|
| tt | 0 | 4.118 | 10.04 | 49.95 | 0.101 | build/runs/outbuf_tt_0 |
| tt | 105 | 3.774 | 11.37 | 50.13 | 0.097 | build/runs/outbuf_tt_105 |
| ss | 0 | 4.397 | 14.52 | 49.87 | 0.105 | build/runs/outbuf_ss_0 |
| ff | 105 | 3.671 | 7.78 | 50.29 | 0.101 | build/runs/outbuf_ff_105 |

## Updating the codes

The DCO codes in `CODES` were found on this testbench by a binary search of the coarse code at fine code 64 and then of the fine code. When the DCO changes, the testbench logs a note if the ring runs more than 2 % away from 4.0 GHz. Edge and duty cycle hardly depend on the frequency, but power_mw scales with it, so update `CODES` before you quote power.

## Crossings

The testbench was also run once at the four corner crossings of the Corner crossings page. It
keeps the corner's codes for 4.0 GHz, so the ring runs between 3.2 and 4.4 GHz there. All figures
come from the schematic.

| crossing | corner, vdd, temp, passives | freq_ghz | edge_ps | duty_pct | power_mw | CPU (s) | run folder |
|---|---|---|---|---|---|---|---|
| ss_cold | ss, 0.665 V, 0 C, 1.2 | 4.397 | 14.52 | 49.87 | 0.105 | 28 | build/runs/cross_outbuf_ss_cold |
| ff_hot_low | ff, 0.665 V, 105 C, 0.8 | 3.286 | 8.27 | 50.29 | 0.071 | 30 | build/runs/cross_outbuf_ff_hot_low |
| ss_fast_rc | ss, 0.665 V, 105 C, 0.8 | 4.366 | 11.39 | 49.92 | 0.083 | 28 | build/runs/cross_outbuf_ss_fast_rc |
| ff_slow_rc | ff, 0.735 V, 0 C, 1.2 | 3.205 | 10.77 | 50.31 | 0.104 | 30 | build/runs/cross_outbuf_ff_slow_rc |

The edge and the duty cycle hold at every crossing, with at least 10.5 ps and 2.69 % of margin.
The slowest edge is still the one at ss 105 C.
