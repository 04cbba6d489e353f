# Loop bench

The loop bench shows the closed loop at one corner, with every analog block as transistors and
the logic in XSPICE. A settling run on transistors from a phase error takes over 30 minutes a
corner, so CI runs the two shorter runs that the specification allows in its place. The loop
model settles from preset codes and a phase error, and a short transistor run starts in lock,
holds it for a dither period, and answers a phase step and a frequency step. The model then
runs the same two steps from the same state, and its responses are compared with the
transistors'. The whole settling run on transistors is still available as `--full`.

## The two runs

The bench runs these steps at its corner, at N = 16:

1. The block fits of the loop model (`ringinject.model.fit`) measure the DCO, the injection
   curve A(e) and the TDC on transistors. b comes from the injection fit and is never fitted to
   a loop response.
2. The model's settling run starts 3 fine codes slow of its lock code with e = +25 ps, with the
   plan's loop gain (g = 0.036). It gives `settle_ns` and the codes of its lock.
3. The ring is run free for 5 ns at those codes with the reference running and the divider
   released, and its period over the last 2 ns moves the fine code to where the ring runs
   A(e*) = 4.5 ps slow a reference cycle. The move is printed as `fine_offset_codes`.
4. The loop deck is run up to 1.2 ns before the first pulse. The ring's natural edges are carried
   on to the pulse, and the reference is delayed so that the first pulse meets the ring at the
   fitted set-point e*.
5. The transistor run in lock follows (see the schedule below). The logic's presets hold the TDC's
   trim code at the one that the set-point trim settles to at the corner, as the tdc bench finds
   it (15, 11 and 18 at tt, ss and ff), because the trim runs only after a calibration and the
   untrimmed boundary sits 0.6 to 2.7 ps from e*.
6. The model runs both steps in one run from the transistor run's coarse, fine and KI codes,
   meeting the first pulse at the same e. Its ring is detuned so that it runs exactly as slow a
   reference cycle as the free run of step 3 measured the transistor ring to run at those codes.
   The model's TDC boundary lies on e*, where the trim puts it.

Steps 3 to 5 run at one step cap, 3.2 ps, because four of five runs at 4 ps stopped late on a
too-small time step once the TDC held its DACs. If any of them stops, all three run again at
0.8, 0.64, 0.5 and then 0.25 of that cap, because the ring's period, and so
the edge that the first pulse meets, moves with the cap. A run in lock at 2 ps after an alignment
at 4 ps put the first pulse 8 ps early at tt.

The free run and the alignment run are needed because the ring's period depends on what loads
it. With the divider running, the ring at tt runs 0.23 ps a period slower than with the divider
held (3.7 ps a reference cycle, nearly 3 fine codes), and the model's DCO fit placed the lock
code 9 codes away from the transistors' at tt. A run started from either code begins by pulling
in and never shows an undisturbed lock.

## Schedule of the run in lock

Pulses are numbered from the first one. The logic takes the presets on its own bus clock and
enters INJ with no pull-in, so the first pulse also releases the divider.

| pulses | state | what happens |
|---|---|---|
| 0 to 1 | INJ | injection on, FTL off, divider restarted by pulse 0 |
| 2 | TRACK | the FTL acts from the next rise |
| 3 | TRACK | e moves from its start to where the pulse balances the ring's slip |
| 4 to 11 | TRACK | one whole dither period without a step: spur, power, count, lock |
| 12 to 16 | TRACK | every reference edge 6 ps earlier from pulse 12 on |
| 17 to 26 | TRACK | reference period shorter by 3 fine codes (about 4.2 ps) from pulse 17 on |

Both steps are made in the bench's reference source, a sine at 250 MHz squared by two kit
buffers, and both move the pulse earlier against the ring, towards the slow side of e*. On the
fast side A(e) falls off towards the edge of the lock range. The frequency step is a step of the
reference frequency rather than a fine-code offset, because it needs no change to the logic and
the model takes the same stimulus. Each step is smoothed over about 0.2 ns so that the source
sets no breakpoint.

## Rules

| check | rule |
|---|---|
| lock held | the mean TDC reading over the dither period of pulses 4 to 11 lies between codes 1 and 2 |
| right count | every logic cycle after the count first shows holds exactly one divided edge, and the count shows within 6 cycles of the restart (it crosses a synchroniser) |
| phase step corrected | e moves by more than half the step at pulse 12 and is back within half of that at pulse 16 |
| frequency step corrected | e rises, turns back by pulse 26, and the fine code ends at least one code lower |
| model settled | the model's logic asserts lock by the end of its 72 cycles, and the mean reading settles as above |

Each response is e at each pulse minus the mean e of pulses 4 to 11 of the same run. The model's
frequency run holds the frequency step only, so the tail of its phase-step run is added to it,
as the transistor run makes the two steps one after the other. The error of a response is its
largest difference from the model's over the step size, with the frequency step's size taken as
the e it adds a reference cycle.

## Figures

| figure | source | meaning |
|---|---|---|
| `locked` | model and schematic | 1 when the model settles and the transistor run passes every rule above |
| `spur_dbc` | schematic | larger of the two reference sidebands at the far end of the clock-tree stub, pulses 4 to 11 |
| `power_mw` | schematic | mean power of the IP's supply over the same cycles |
| `model_error_pct` | model against schematic | larger of `phase_error_pct` and `frequency_error_pct` |
| `settle_ns` | model | time from the first pulse to the first reading after which every dither period's mean reading is in the lock window |
| `fine_offset_codes` | schematic | fine code of the run in lock minus the model's lock code |
| `e_min_ps`, `e_max_ps` | schematic | range of e over pulses 4 to 11 |
| `step_ps`, `transistor_cpu_s`, `cpu_s` | schematic | step cap that ran, CPU seconds of the transistor run and of the whole bench |

The sidebands come from the Fourier integral of the far-end waveform, taken exactly over whole
reference cycles at N fref and N fref ± fref. An estimate from the rising-edge times alone
gives one figure for both sidebands and read 0.7 dB low against an FFT of the lower sideband at
ss.

## Results

From the sign-off run of a clean clone of commit 85575de, at N = 16, with every run in lock at
3.2 ps and the TDC at its trimmed code.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | model and schematic |
| model settling, from e = 25 ps | 80 ns | 92 ns | 92 ns | model |
| mean TDC code, quiet period | 1.125 | 2.0 | 1.0 | schematic |
| e over the quiet period | -4.20 to -4.04 ps | -1.42 to -1.08 ps | -4.80 to -4.76 ps | schematic |
| fine code offset from the model's lock | 5 | 10 | 5 | schematic |
| spur_dbc | -35.0 | -33.2 | -35.5 | schematic |
| power_mw | 0.345 | 0.264 | 0.464 | schematic |
| phase_error_pct | 1.9 | 44 | 1.5 | model against schematic |
| frequency_error_pct | 51 | 63 | 57 | model against schematic |
| CPU of the bench | 1034 s | 974 s | 1142 s | |

The phase-step response agrees with the model within 2 % at tt and ff. At ss e holds about 1.7 ps
above the fitted e* although the TDC is trimmed there, so the ring in lock runs slower, or the
pulse advances it less, than the free run and the injection fit say, and the phase step agrees far
less well. The frequency step misses at every corner by one fine code moving in another cycle: at
tt the transistor FTL moved its first code at the fifth cycle after the step and the model at the
third. One code is 1.41 ps a cycle against a step of 4.2 ps a cycle, so a code that moves one
cycle apart costs a third of the step, and which cycle it moves in turns on the integrator's
fraction and on sub-picosecond differences in the TDC boundary and in A(e) (doc/failures.md).
model_agreement stays pending.

## Full settling run

`benches/loop.py --full` (or `make loop CORNER=tt`) runs the whole settling run on
transistors: six free runs find the band and the fine gain, the logic starts 3 codes slow of
the set-point with a phase error, and the loop tracks for 36 cycles. It keeps the loop gain of
its recorded runs (g = 0.09) and judges lock by the same dither-period rule, which must hold over
the last 16 cycles. It prints `locked`, `lock_cycles`, `settle_ns`, `spur_dbc`, `power_mw`,
`e_start_ps`, `e_min_ps`, `e_max_ps`, `count_errors`, `fine_final`, `cpu_s_per_ns` and
`step_ps`. It takes about 33 minutes at tt under CI's load. The bring-up stand-ins
(`--stand-in`) run with `--full` only.

## Running the bench

Run the two runs at one corner through signoff:

```
signoff sim signoff/ringinject.toml loop --corner tt
```

Run the bench outside signoff, with a run folder of your own and a plot of the transistor run:

```
.venv/bin/python benches/loop.py --corner ss --run-dir build/runs/loop_ss --plot build/runs/loop_ss/lock.png
```

The run folder keeps every deck and log, `fits.json`, the model's runs in their own folders,
and `responses.json` with both responses of both runs.
