# Loop bench

The loop bench shows the closed loop at one corner, with every analog block as transistors and
the logic in XSPICE. A settling run on transistors from a phase error takes over 30 minutes a
corner, so CI runs the two shorter runs that the specification allows in its place. The loop
model settles from preset codes and a phase error, and a short transistor run starts in lock,
holds it for a dither period, and answers a phase step and a frequency step. The model then
runs the same two steps from the transistor run's state at the phase step, and its responses
are compared with the transistors'. The whole settling run on transistors is still available as
`--full`.

## The two runs

The bench runs these steps at its corner, at N = 16:

1. The block fits of the loop model (`ringinject.model.fit`) measure the DCO, the injection
   curve A(e) and the TDC on transistors. b comes from the injection fit and is never fitted to
   a loop response. The TDC fit also reads the untrimmed set-point boundary on the ring, with
   rising ladders on the TDC bench's deck at mid trim code.
2. The presets of the run in lock are worked out from those fits and from a free run of the
   ring (see below).
3. The loop deck is run up to 1.2 ns before the first pulse. The ring's natural edges are carried
   on to the pulse, and the reference is delayed so that the first pulse meets the ring at the
   planned e.
4. The transistor run in lock follows (see the schedule below).
5. The model's DCO fit is moved at the lock band to the free run, and the model's settling run
   starts 3 fine codes slow of its lock code with e = +25 ps. It gives `settle_ns`.
6. The model runs both steps from the transistor run's state at the phase step.

The free run, the alignment and the run in lock use one step cap, 3.2 ps, because four of five
runs at 4 ps stopped late on a too-small time step once the TDC held its DACs. If any of them
stops, all of them run again at 0.8, 0.64, 0.5 and then 0.25 of that cap, because the ring's
period, and so the edge that the first pulse meets, moves with the cap.

In the run in lock the idle multiphase line is replaced by the loads that it leaves on ref and
on the ring: its first stage and the drains of the four later injectors, as the injection bench
does. The line does not switch in the default mode, and the cut saves about 30 % of the deck's
CPU time. `--multi` keeps the whole line.

## Presets of the run in lock

The logic takes its presets on its own bus clock and enters INJ with no pull-in, so the first
pulse also releases the divider. Every preset comes from the bench's own fits at the corner,
never from a table.

| preset | source |
|---|---|
| trim code | the code that puts the fitted boundary (mid-code boundary plus the fitted trim step a code) nearest the fitted e*, as the set-point trim would settle; with `--multi` the multiphase e* gives the lower code that the mode needs |
| KI | the logic's own gain arithmetic, KI = GAIN_TARGET N / (4096 D) rounded to a mantissa of 16 to 31 at the smallest shift (`ringinject.gain`), with GAIN_TARGET read from the reset value in `rtl/ctrl_regs.sv` and D the count difference between fine codes 16 and 112 over 96 reference cycles that the DCO fit gives |
| fine code | the integer code nearest A(e*) = 4.5 ps of slip a reference cycle, from the free run's slip and the DCO fit's gain a code |
| e of the first pulse | where the injection fit's A(e) equals the slip that the chosen code leaves, so the first pulse meets the ring in balance |

The free run holds the codes with sources and runs the core for 6 ns with the reference running
and the divider released, without the logic and without injection. It is made at the code where
the DCO fit puts A(e*) of slip, and the slip is read over its last 2 ns. The DCO fit's gain a code
carries the slip to the chosen code (the fit and two free runs 16 codes apart agreed within 1 %).
The DCO bench's deck, on which the DCO fit runs, carries stand-in inverters for the ring's loads,
and with the held coarse plates it runs the ring 8 to 17 ps a reference cycle slower than the
core at the same codes (6 to 12 fine codes), so it cannot place the code. `dco_fit_slip_error_ps`
prints that difference at every run, and the model's period at the band is moved by it, so the
model and the transistor run start from the same ring.

## Schedule of the run in lock

Pulses are numbered from the first one.

| pulses | state | what happens |
|---|---|---|
| 0 to 1 | INJ | injection on, FTL off, divider restarted by pulse 0 |
| 2 | TRACK | the FTL acts from the next rise |
| 3 to 10 | TRACK | one whole dither period without a step: spur, power, count, lock, slip and boundary |
| 11 to 15 | TRACK | every reference edge 3 LSB earlier from pulse 11 on, at least 12 ps |
| 16 to 27 | TRACK | reference period shorter by 6 fine codes (about 8.4 ps) from pulse 16 on |

The first pulse meets the ring where the pulse balances its slip, so the quiet period starts as
soon as the FTL acts.

Both steps are sized so that one fine-code event, about 1.41 ps a cycle, is small against the
response. Both are made in the bench's reference source, a sine at 250 MHz squared by two kit
buffers, and both move the pulse earlier against the ring, towards the slow side of e*. There
A(e) keeps rising, so the pulse carries the frequency step until the FTL takes it over, and e
peaks about 12 ps above its quiet level, at code 5 or 6 of the TDC's 8. On the fast side A(e)
falls to nothing, so a fast ring would run away from the pulse and out of the lock range, and a
phase step would read code 0. Each step is smoothed over about 0.2 ns so that the source sets no
breakpoint.

## Rules

| check | rule |
|---|---|
| lock held | the mean TDC reading over the dither period of pulses 3 to 10 lies between codes 1 and 2 |
| right count | every logic cycle after the count first shows holds exactly one divided edge, and the count shows within 6 cycles of the restart (it crosses a synchroniser) |
| phase step corrected | e moves by more than half the step at pulse 11 and is back within half of that at pulse 15 |
| frequency step corrected | the FTL's integrator moves at least half a code lower from pulse 16 to pulse 27, and e ends at least 0.5 ps below its peak |
| model settled | the model's logic asserts lock by the end of its 72 cycles, and the mean reading settles as above |

`locked` is 1 when the model settles and the transistor run holds lock with the right count and
corrects both steps.

## The quiet period against the fits

The model keeps its block fits. Beside them the bench prints what the quiet period of the run in
lock shows:

- `quiet_slip_error_ps` is the ring's slip a reference cycle over pulses 3 to 10, read from the
  p1 edges between each pulse and the next (from 0.5 ns after a pulse to 0.1 ns before the next),
  less the slip of the model's DCO fit at the fine code in force in each cycle. Its row asks for
  at most 0.1 ps a cycle either way. The same difference against the DCO fit before it is moved
  at the band is printed as `quiet_slip_error_dco_deck_ps`.
- `quiet_boundary_error_ps` is the TDC boundary that the quiet readings show less the fitted one
  at the trim code. A reading k means that e less the dither's delay lies between the boundary
  plus tap k - 1 and the boundary plus tap k (the fitted taps), and the boundary is the middle of
  the span that all eight readings allow, moved to the middle of the dither. Readings that
  disagree by more than a dither step give no boundary, and the figure is left out. Its row asks
  for at most 0.5 ps either way.
- The run in lock also saves pulse_copy and the TDC's start_t, so the pulse table shows each
  pulse's start delay through the dither and trim DACs. `quiet_dither_deviation_ps` is the
  largest departure, with its sign, of the quiet period's start delays from a line of the fitted
  dither step through their mean. `quiet_boundary_start_error_ps` is the boundary read as above
  with the measured start delays in place of u dither steps (placed on the fitted line at the
  mean code), less the fitted one. Neither has a row. They show how much of
  `quiet_boundary_error_ps` comes from the dither as the core switches it.

## The model from the same state

Only state goes into the model's run: the coarse, trim and KI codes, the fine code and the FTL's
integrator with its fraction just after the rise of the phase step, the dither's phase and e at
the step. The loop harness loads the integrator and the code it rounds to just after a chosen
rise (preset keys `state_rise` and `state_integrator`), because no register of the logic holds
the fraction. The model runs 3 pulses before the step, a whole dither period short of the
transistor run's 11, so its dither reaches the step at the same phase and the step's rise falls
in TRACK. Those pulses leave e where the model's own fits put it, so a first model run measures
that e, and a second one moves the phase step by the difference, which starts the step at the
transistor run's e. The bench checks that the integrator, the dither code and e at the step
match.

Each response is e at each pulse minus the mean e of the transistor run's quiet period, for both
runs. The error of a response is its largest difference from the model's over the step size, with
the frequency step's size taken as the e it adds a reference cycle, and `model_error_pct` is the
larger of the two.

## Figures

| figure | source | meaning |
|---|---|---|
| `locked` | model and schematic | 1 when the model settles and the transistor run passes every rule above |
| `spur_dbc` | schematic | larger of the two reference sidebands at the far end of the clock-tree stub, pulses 3 to 10 |
| `power_mw` | schematic | mean power of the IP's supply over the same cycles |
| `mean_reading` | schematic | mean TDC reading over pulses 3 to 10 |
| `model_error_pct` | model against schematic | larger of `phase_error_pct` and `frequency_error_pct` |
| `quiet_slip_error_ps`, `quiet_boundary_error_ps` | schematic against model | see above |
| `quiet_dither_deviation_ps`, `quiet_boundary_start_error_ps` | schematic against model | see above |
| `settle_ns` | model | time from the first pulse to the first reading after which every dither period's mean reading is in the lock window |
| `trim_code`, `fit_boundary_ps`, `ki`, `gain_target` | fits and RTL | presets of the run in lock |
| `fine_offset_codes` | schematic | fine code of the run in lock minus the code where the DCO fit puts A(e*) of slip |
| `dco_fit_slip_error_ps` | model against schematic | the DCO fit's slip less the free run's at the probe code |
| `integrator_move_codes` | schematic | the FTL's integrator at pulse 27 less at pulse 16 |
| `natural_drift_ps` | schematic | the free run's slip over its last 2 ns less over the 2 ns before |
| `e_min_ps`, `e_max_ps` | schematic | range of e over pulses 3 to 10 |
| `fits_cpu_s`, `natural_cpu_s`, `align_cpu_s`, `transistor_cpu_s`, `model_cpu_s`, `bench_cpu_s` | | CPU seconds of the fits, the free run, the alignment, the run in lock, the model runs and their sum |
| `step_ps`, `cpu_s` | | step cap that ran, and the CPU seconds of the whole bench process |

The sidebands come from the Fourier integral of the far-end waveform, taken exactly over whole
reference cycles at N fref and N fref ± fref. An estimate from the rising-edge times alone
gives one figure for both sidebands and read 0.7 dB low against an FFT of the lower sideband at
ss.

## Results

From runs build/runs/rc_tt, rc_ss and rc_ff of commit 3b973d2 (the FTL with one cycle of
latency and the held coarse plates merged), at N = 16, every run in lock at 3.2 ps.

| figure | tt | ss | ff | source |
|---|---|---|---|---|
| locked | 1 | 1 | 1 | model and schematic |
| trim code, KI | 32, 24/2^8 | 27, 23/2^8 | 33, 24/2^8 | fits and RTL (GAIN_TARGET 1260) |
| mean TDC code, quiet period | 1.5 | 1.0 | 1.125 | schematic |
| spur_dbc | -34.2 | -36.2 | -35.8 | schematic |
| power_mw | 0.351 | 0.269 | 0.470 | schematic |
| quiet_slip_error_ps | -0.012 | -0.090 | +0.072 | schematic against model |
| quiet_boundary_error_ps | none (readings disagree by 0.50 ps) | +0.27 | +0.63 | schematic against model |
| phase_error_pct | 1.3 | 2.5 | 2.5 | model against schematic |
| frequency_error_pct | 23.2 | 22.7 | 19.4 | model against schematic |
| dco_fit_slip_error_ps | 8.76 | 17.0 | 7.82 | model against schematic |
| CPU of the bench | 872 s | 853 s | 967 s | |

The frequency step misses at tt and ss by one fine-code event: above code 3 the model's TDC
reads a code higher than the transistors at the same e, so its FTL moves a cycle earlier.
model_agreement and quiet_boundary stay pending (record of design failures).

## Full settling run

`benches/loop.py --full` (or `make loop CORNER=tt`) runs the whole settling run on
transistors: the block fits give the trim code, six free runs find the band and the fine gain,
the logic starts 3 codes slow of the set-point with a phase error, and the loop tracks for 36
cycles. It keeps the loop gain of its recorded runs (g = 0.09) and judges lock by the same
dither-period rule, which must hold over the last 16 cycles. It prints `locked`, `lock_cycles`,
`settle_ns`, `spur_dbc`, `power_mw`, `e_start_ps`, `e_min_ps`, `e_max_ps`, `count_errors`,
`fine_final`, `cpu_s_per_ns` and `step_ps`. It takes about 33 minutes at tt under CI's load. The
bring-up stand-ins (`--stand-in`) run with `--full` only, with the trim at mid code.

## Running the bench

Run the two runs at one corner through signoff:

```
signoff sim signoff/ringinject.toml loop --corner tt
```

Run the bench outside signoff, with a run folder of your own and a plot of the transistor run:

```
.venv/bin/python benches/loop.py --corner ss --run-dir build/runs/loop_ss --plot build/runs/loop_ss/lock.png
```

The run folder keeps every deck and log, `fits.json` and `fits_refit.json` (the DCO fit moved at
the band), the model's runs in
their own folders, `lock.json` with the presets, and `responses.json` with both responses of
both runs. `--analyse-only` measures the transistor run in the folder again and runs the model
again, while designing.
