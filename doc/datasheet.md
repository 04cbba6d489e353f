# libring-inject datasheet

libring-inject makes a 3.25 to 4.75 GHz core clock from a 250 MHz reference by subharmonic
pulse injection into a five-stage ring, with a digital frequency-tracking loop that holds the
ring just slow of N times the reference. This page gathers the figures of the first cut. Every
figure comes from the schematic (ASAP7, no layout), from the bench and corner named beside it,
and none comes from the model, which is not built yet. The corners are tt (0.70 V, 25 °C), ss
(0.665 V, 105 °C, passives +20 %) and ff (0.735 V, 0 °C, passives -20 %), with 0.15 fF of wire
load on every net.

## Operating conditions

| parameter | value |
|---|---|
| supply | 0.70 V ± 5 % |
| temperature | 0 to 105 °C |
| reference | 250 MHz |
| divide ratio N | 13 to 19 (8 to 31 by design of the divider) |
| output | 3.25 to 4.75 GHz, inverted copy of ring node p3, into the clock-tree stub |

## Core ports

The core is `ringinject` in `spice/ringinject.sp`. Every port that meets the logic passes a kit
HB1xp67 cell, which stands for the logic's own driver or input.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | IP supply |
| ref | in | reference clock |
| cl5..cl0, fl6..fl0 | in | coarse and fine codes from ctrl |
| nl4..nl0, cal16l, cel | in | divide ratio, divide-by-16 and count enable from ctrl |
| injl, drstl | in | injection enable and divider reset from ctrl |
| tl7..tl0 | out | TDC thermometer word to ctrl |
| ql3..ql0, cntl | out | divider state and count clock (the window) to ctrl |
| clk_out | out | output clock into the clock-tree stub |

## Closed loop at 4.0 GHz (N = 16)

The loop bench (`benches/loop.py`, run by `make loop CORNER=...`) measures the DCO on the core
at its corner, presets the band and a fine code three codes slow of the set-point, starts the
logic in XSPICE and runs 173 ns on transistors with a 4 ps step cap (a run that stops on a
too-small time step is run again with the cap halved). It counts the loop locked when the TDC
code stays in the lock window (codes 1 and 2) and the fine code within ±2 codes for at least 16
reference cycles at the end.

| figure | tt | ss | ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| cycles in the lock window at the end | 28 | 26 | 21 |
| band, settled fine code | 18, 46 | 5, 51 | 39, 82 |
| fine gain (MHz a code) | 1.39 | 1.51 | 1.43 |
| e at the first pulse (ps) | 27.7 | 70.4 | -106.9 |
| settling from the first pulse (ns) | 48 | 56 | 76 |
| e in lock, least and greatest (ps) | -5.8, -1.4 | -3.2, 2.5 | -8.8, -4.3 |
| reference spur (dBc) | -35.5 | -33.1 | -38.1 |
| power, locked (mW) | 0.33 | 0.25 | 0.45 |
| step cap that ran (ps) | 4 | 4 | 2 |
| CPU time (s a simulated ns; tt and ss with eight jobs running, ff at 2 ps mostly alone) | 11.1 | 10.0 | 18.9 |

The power counts the IP's supply: the DCO, pulse generator, injector, TDC, divider, retime
flops, output buffer and the kit cells at the logic boundary. The reference driver and the
clock-tree loads run from supplies of their own. The logic's own power comes from its flow,
which is not built yet. The columns are from the loop bench in the sign-off run of commit
166e3b1 (`bash .ci/run` on a clean clone).

![lock transient at tt](img/loop_lock_tt.png)

The plot was made from a run with 32 tracking cycles (`.venv/bin/python benches/loop.py --corner
tt --track-cycles 32 --plot doc/img/loop_lock_tt.png`), four more than the bench's default. e at
the first pulse is the start's phase error. The pulse can only pull the next falling edge in, so
the ring walks in over a few cycles before the FTL starts.

## Blocks

### DCO

Bench `benches/dco.py` at each corner and temperature (see `doc/dco.md`).

| corner | temp (°C) | fmin (GHz) | fmax (GHz) | least overlap (%) | Kfine (MHz a code) | power at 4 GHz (mW) |
|---|---|---|---|---|---|---|
| tt | 0 | 2.066 | 6.650 | 52.5 | 1.38 | 0.208 |
| tt | 105 | 1.907 | 6.036 | 52.5 | 1.48 | 0.194 |
| ss | 0 | 1.363 | 5.419 | 22.4 | 1.43 | 0.137 |
| ss | 105 | 1.264 | 4.921 | 22.8 | 1.52 | 0.127 |
| ff | 0 | 3.053 | 7.811 | 73.3 | 1.43 | 0.309 |
| ff | 105 | 2.811 | 7.106 | 72.8 | 1.52 | 0.289 |

The figures are from the sign-off run of commit 166e3b1, which sweeps the carry pairs of the
coarse bank with a 4 ps step cap. `make dco-sweep` sweeps every band (doc/dco.md).

### Injection

Bench `benches/injection.py` (see `doc/injection.md`), in the sign-off run of commit 166e3b1.
A(e*) is the advance of the ring by one pulse at e = 3.5 ps, which the loop no longer uses as its
set-point. At ff several injection runs stopped on a too-small time step with a 2 ps cap and ran
again with 1 ps.

| corner | pulse (ps) | Dtau1 (ps) | injection strength | pulse_copy offset (ps) |
|---|---|---|---|---|
| tt (25 °C) | 41.8 | 42.3 | 0.595 | -0.03 |
| ss (105 °C) | 48.1 | 60.7 | 0.573 | 0.43 |
| ff (0 °C) | 37.4 | 38.5 | 0.597 | -0.08 |

### TDC

Bench `benches/tdc.py` at tt with a 2 ps step cap (see `doc/tdc.md`). Approached from below,
the code boundaries lie at -7.31, -3.20, -0.01, 3.91, 7.85, 11.80, 15.25 and 18.23 ps, with an
LSB of 3.70 ps (0.149 of a stage delay), and the refined 1|2 boundary, which the loop holds, at
-3.35 ps. Approached from above, the same boundary reads 1.05 to 1.2 ps lower, because the flops
settle a marginal decision towards their old output. The bench fails on that hysteresis, which
is open on `signoff/pending`. In the sign-off run of commit 166e3b1 the bench failed the same way
at tt, failed at ss because the 7|8 boundary moved between runs, and at ff gave an LSB of 3.77 ps
and the 1|2 boundary at -6.05 ps, 2.55 ps from the set-point.

### Divider and retime

Bench `benches/divider.py` (see `doc/divider.md`), in the sign-off run of commit 166e3b1. Every
ratio from 13 to 19 divides and meets the window rule at tt, ss and ff, cal16 counts and holds,
and every ratio from 8 to 31 divides at the corner's fastest clock (7.7, 6.6 and 9.2 GHz at tt,
ss and ff).

| corner | window margin (ps) | win delay (ps) | power at N = 16 (mW) |
|---|---|---|---|
| tt (25 °C) | 33.3 | 24.9 | 0.0198 |
| ss (105 °C) | 24.6 | 31.9 | 0.0189 |
| ff (0 °C) | 38.5 | 19.5 | 0.0229 |

### Output buffer

Bench `benches/outbuf.py` (see `doc/outbuf.md`), at the far end of the clock-tree stub, in the
sign-off run of commit 166e3b1.

| corner | edge, 20 to 80 % (ps) | duty cycle (%) | outbuf power (mW) |
|---|---|---|---|
| tt | 10.4 | 49.99 | 0.099 |
| ss | 16.5 | 49.98 | 0.099 |
| ff | 6.9 | 50.11 | 0.102 |

### Device count

| block | FinFETs |
|---|---|
| dco | 80 |
| pulse_gen, inj_nmos | 27, 1 |
| tdc | 186 |
| divider, retime | 209, 24 |
| outbuf | 6 |
| IP blocks in all | 533 |

## Not yet measured

The loop model, the noise budget, gain normalisation, band search and the logic's own bench and
flow are not built yet, so the bandwidth, peaking, cold-start, jitter, fine-gain and logic rows
have no figures. `signoff/pending` lists them with their reasons.
