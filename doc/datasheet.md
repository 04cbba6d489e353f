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
logic in XSPICE and runs 237 ns on transistors. It counts the loop locked when the TDC code stays
in the lock window (codes 1 and 2) and the fine code within ±2 codes for at least 16 reference
cycles at the end.

LOOP_TABLE

![lock transient at tt](img/loop_lock_tt.png)

The plot was made with `.venv/bin/python benches/loop.py --corner tt --plot
doc/img/loop_lock_tt.png`. e at the first pulse is the start's phase error. The pulse can only
pull the next falling edge in, so the ring walks in over a few cycles before the FTL starts.

## Blocks

BLOCK_TABLES

## Not yet measured

The loop model, the noise budget, gain normalisation, band search and the logic's own bench and
flow are not built yet, so the bandwidth, peaking, cold-start, jitter, fine-gain and logic rows
have no figures. `signoff/pending` lists them with their reasons.
