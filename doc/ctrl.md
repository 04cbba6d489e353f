# Loop control (ctrl)

The loop control is synthesisable SystemVerilog in `rtl/`. It runs on the 250 MHz reference
(`clk`) and brings the loop up on its own after reset. It finds the coarse band, measures the fine
gain and sets the integral gain from it, tunes the ring to run a little slow, turns injection on
and restarts the divider, and then tracks the TDC reading with the frequency-tracking loop (FTL).
Once locked, it trims the TDC's set-point in the background so that the pulse advances the ring by
4.5 ps. It counts the divider output in a second clock domain for the calibration, drives the TDC's
start-delay trim and dither codes, and holds an APB register block. A preset path, started by a
register write, skips the calibration and starts injection from codes that you give.

| module | file | function |
|---|---|---|
| `ctrl` | `rtl/ctrl.sv` | top level, TDC capture, q synchroniser, falling-edge outputs, dither order |
| `sequencer` | `rtl/sequencer.sv` | states, band search, gain and FLL arithmetic, lock detect, retries |
| `count_window` | `rtl/count_window.sv` | gated count windows and the edge count |
| `divide` | `rtl/divide.sv` | sequential divider, 4 quotient bits a cycle |
| `tdc_decode` | `rtl/tdc_decode.sv` | ones count and reading |
| `ftl` | `rtl/ftl.sv` | integral and proportional filter on the fine code, nine candidates and a select |
| `setpoint_trim` | `rtl/setpoint_trim.sv` | set-point trim in LOCKED, inside the sequencer |
| `count_sync` | `rtl/count_sync.sv` | gray counter on `clk_cnt` and its crossing |
| `ctrl_regs` | `rtl/ctrl_regs.sv` | APB register block |
| `reset_sync` | `rtl/reset_sync.sv` | reset synchroniser, one for each clock |

## Ports

| port | dir | width | description |
|---|---|---|---|
| `clk` | in | 1 | reference clock, 250 MHz |
| `clk_cnt` | in | 1 | retimed divider output (win), counted in its own domain |
| `rst_n` | in | 1 | reset, asserted low asynchronously, released through a synchroniser in each domain |
| `t` | in | 8 | TDC thermometer word, `t[0]` is the first tap |
| `q` | in | 4 | divider state, a binary count while `cal16` is set |
| `psel`, `penable`, `pwrite` | in | 1 | APB control |
| `paddr` | in | 8 | byte address |
| `pwdata` | in | 16 | write data |
| `prdata` | out | 16 | read data, valid in the access phase |
| `pready` | out | 1 | tied high, so every transfer takes two cycles |
| `c` | out | 6 | coarse code, higher is slower |
| `f` | out | 7 | fine code, higher is slower |
| `n` | out | 5 | divide ratio |
| `cal16` | out | 1 | divide by 16 for counting, set in BAND, GAIN and FLL |
| `ce` | out | 1 | divider clock enable, the count window in BAND, GAIN and FLL, high otherwise |
| `inj_en` | out | 1 | injection enable, changes on a falling edge of `clk`, low for one cycle at each skip of the set-point trim |
| `div_rst` | out | 1 | divider reset, changes on a falling edge of `clk` |
| `status` | out | 2 | `status[0]` locked, `status[1]` cal_fail |
| `d` | out | 6 | TDC start-delay trim code, loaded from TRIM and stepped by the set-point trim, changes on a falling edge of `clk` |
| `u` | out | 3 | TDC dither code, or the trim's own code for the three readings about a skipped pulse, changes on a falling edge of `clk` |
| `inj_mode` | out | 1 | injection mode from INJ_MODE, high for multiphase injection, changes on a falling edge of `clk` |

Every output comes from a register or a constant and is known from the moment `rst_n` is
asserted. `c`, `cal16` and `ce`, which reach the ring domain, are flops of their own that the
sequencer sets from its next state, never a decode of the state register. `d` and `u` move on the
falling edge so that the DACs settle 2 ns ahead of the next start edge.

## Operation

The sequencer leaves RESET two cycles after reset is released and calibrates without any
register write. The state code reads back in STATUS.

| state | code | action | exit |
|---|---|---|---|
| RESET | 0 | `c` and `f` follow COARSE and FINE, injection off, divider held | 2 cycles after reset, or a command |
| BAND | 1 | binary search of `c` at `f` = 64, 16-cycle counts, then the nearer of the two bands that bracket the target | 6 or 7 counts, or an end band out of reach (FAIL) |
| GAIN | 2 | 96-cycle counts at `f` = 16 and `f` = 112, KI mantissa and shift, fine code interpolated to the FLL target | 2 counts and 2 divisions |
| FLL | 3 | 128-cycle counts at the fine code, corrected by the measured gain until the correction is at most two codes | a correction of at most 2 codes, or a rail move |
| INJ | 4 | `inj_en` set, fine code held so the ring runs 7 ps a cycle slow, divider held for PULLIN cycles, then released on an injected edge | PULLIN + 2 cycles |
| TRACK | 5 | FTL on the TDC reading from the FLL's code, dither running | 4 dither periods in the lock window (LOCKED), 128 cycles (FLL, a failed attempt) |
| LOCKED | 6 | as TRACK, `status[0]` set, set-point trim in the background | 4 saturated readings in 16 (FLL), fine rail (next band) |
| FAIL | 7 | injection off, divider held, codes parked, `status[1]` set | a write of NDIV or a command |

In the bench the cold start takes 2.7 to 2.9 us (see Results). BAND takes about 0.85 us, GAIN
0.9 us, one FLL window 0.55 us, INJ 0.25 us (PULLIN 60) and TRACK at least 4 dither periods.

### Counting

In BAND, GAIN and FLL the divider counts by 16 (`cal16`), and `ce` opens it for exactly W
reference cycles. The divider samples `ce` on falling ring edges, so every window holds whole DCO
cycles. ctrl counts the rising edges of `clk_cnt` (win) in the gray counter of `count_sync`. The
divider edges since any earlier point are

    E = 16 k + ((q + 1) mod 16)

with k the win rising edges (see the divider page), and a window's count is E after it minus E
before it. `q` and the win count cross into `clk` through three flops each. The first samples one
reference cycle after the window has closed, when the divider has stopped and nothing ripples,
and the count is taken four cycles after the close. The window opens one cycle after a change
of the fine code, and at least 7 cycles (28 ns) after a change of `c` (BAND_SETTLE in the
sequencer), because the coarse bank's switched plates settle through weak hold devices with a
time constant of 2 to 5 ns. A window therefore takes W + 7 reference cycles, or W + 12 after a
band change. Every
entry into counting starts with an 8-cycle window whose count is discarded. It sets the starting
E and lets the reset synchroniser of the count domain release, which needs two win edges.

### Band search

Every count is compared with the FLL target below, at W = 16. A search bit is kept while the ring
is at or above the target, so the search ends at the slowest band r that still reaches it, and
band r + 1 falls short. The nearer of the two by count is kept. Both counts are usually known from
the search, otherwise the missing band is counted once more. If r is 63 and still fast, band 63
is counted again at `f` = 127, and if r is 0 and band 0 is slow, band 0 is counted again at
`f` = 0. If the end band still misses the target at its far rail, the sequencer goes to FAIL.

### Gain normalisation

The two 96-cycle counts give

    D = C(16) - C(112) = 96 * 96 * Kfine * Tref = 9216 Kfine Tref

with Kfine in Hz a code. The TDC's taps do not copy the ring's band, so its LSB stays close to
the same picoseconds at every band while f runs from 3.25 to 4.75 GHz: LSB f ran from 0.0106 at
N = 13 to 0.0153 at N = 19 at ss (model, sign-off run of 8e9e482). The LSB that counts is the one
the FTL sees, the slope of the mean reading under the dither against e: 3.65 ps at ff, N = 16 and
3.89 ps at tt, N = 13 (model, runs build/runs/model_ff16_id and model_tt13_id of a clone). With
f = N fref the FTL's loop gain is

    g = KI Kfine Tref / (f LSB) = KI D / (9216 N fref LSB)

so the logic sets KI = K N / (16 D), which holds g = K / (9216 * 16 fref LSB) at every N. K is
4.92, held in GAIN_TARGET as K * 256 = 1260, for one cycle from the pulse to the fine code. At
tt it gave g = 0.0332, 0.0368 and 0.0457 at N = 13, 16 and 19, with the LSB in the loop at 3.91,
3.59 and 2.85 ps (model bench, schematic, run build/signoff/ringinject.sim.model with the RTL
of commit b6ee79c), so g is centred on 0.036 at N = 16 and spreads with the LSB. While the FTL took two
cycles K was 4.10 (1050). The LSB that the loop sees still moves with the band
and the corner (2.9 to 4.9 ps, mostly through the dither's span), so K was set on the model's
identified gains at K = 4.51 (1155): they put the bandwidth at 2.87 to 5.05 MHz over tt, ss and ff
and N = 13, 16 and 19 (model, `make model` at each corner on the tree of commit cc452aa), and the
loop equations at those gains put 9 % more gain at 3.2 to 5.7 MHz, the centre of the row. Before KI
carried N, g ran from 0.032 to 0.045 and the bandwidth reached 6.54 MHz at ss, N = 13
(doc/failures.md). KI is m * 2^-s (KI_CAL), with the
mantissa m from 16 to 31 and s the smallest shift that puts it there:

    Q = floor(16 N GAIN_TARGET / D)          (the product saturates at 2^24 - 1)
    m(s) = floor((Q + 2^(15 - s)) / 2^(16 - s)) = round(GAIN_TARGET N 2^s / (4096 D)), rounding halves up

A D of zero or less, or no shift from 0 to 15 that gives 16 to 31, ends in FAIL. At tt the dco bench
counted C(16) = 1569 and C(112) = 1517 at N = 16, so D = 52, Q = 6203, s = 8 and m = 24 (KI =
0.094). The same arithmetic applied to a DCO's frequencies at codes 16 and 112, with the
counts floored to whole DCO cycles in a 96-cycle window, gives the KI that this logic would set.

### FLL

The FLL aims the ring at A(e*) slow, 4.5 ps a reference cycle, which is the advance that the
pulse makes at the set-point. With a = A(e*) fref = 1.125e-3 a window of W cycles must count
W N / (1 + a) divider edges (2045.7 at N = 16, W = 128). The logic keeps targets in sixteenths of
a count:

    T(W) = 16 W N - floor(W N FLL_SLOW / 2^12),   FLL_SLOW = round(2^16 a / (1 + a)) = 74

The first fine code is interpolated from the gain counts, and each 128-cycle count whose
correction is more than two codes moves the code by the measured gain:

    code  = 16 + round(6 (16 C(16) - T(96)) / D)
    step  = round(9 (16 C - T(128)) / (2 D)),  at least one code towards the target
    exit when 9 |16 C - T(128)| < 5 D,  that is when |step| <= 2

A count above the target (a fast ring) raises the code. At exit the same count gives both codes,
the one kept for TRACK and the one for INJ, which runs the ring 7 ps a cycle slow, an absolute
figure, with INJ_SLOW = round(2^16 b / (1 + b)) = 115 for b = 7 ps * fref:

    fll_code = code + step
    inj_code = code + round(9 (16 C - T'(128)) / (2 D)),  T' from INJ_SLOW

The plan of record exits within one count. One count is about one fine code at N = 19, and the
count moves by one with the ring's phase at the window's edges, so that exit was met or missed
by phase: at tt, N = 19 one start phase in eight took two corrections and locked after 4.03 us
(record of design failures, "Cold start over 4 us at tt, N = 19"). The interpolation from the
gain counts lands about one code high (the chord of a convex tuning curve), and a correction of
two codes from a count is as exact as the one-count exit, whose last step came from the same
kind of count.

Four windows without an exit count as one failed attempt, and the FLL carries on.

### Injection, tracking and lock

INJ sets `inj_en` on a falling edge, so pulse_gen never makes a runt pulse, and holds the INJ
code for PULLIN cycles with the FTL off. A ring 7 ps slow walks onto the pulse from any start
phase within about 25 cycles at N = 13. `div_rst` then falls and retime_ff releases the divider
on the next injected edge. The reading from the first divided edge is skipped.

TRACK starts the FTL from the FLL's code. The dither code `u` steps once a cycle through 0, 4,
2, 6, 1, 5, 3, 7 (bit-reversed, so every half of the period spans the whole range and the
dither adds little below its own rate). Lock is judged on the sum of the 8 readings of each
dither period in half-LSB units (r2), which must lie within ±8, half a code of the set-point.
Four such periods in a row set LOCKED. In LOCKED, 4 saturated readings (k = 0 or 8) within 16
cycles drop lock and return to FLL with injection off. A fine code at 0 or 127 for 8 cycles in
TRACK or LOCKED moves to the neighbouring band (a code at 127 means the ring is still fast, so
the next slower band) and starts FLL there at `f` = 64. The same move is made when an FLL window
finds the ring past a rail.

### Set-point trim

Threshold mismatch and the corners move the TDC's set-point boundary by a few picoseconds, and
the loop holds e wherever that boundary lies. The reference spur depends on the advance A at the
point the loop holds, so the sequencer measures A in LOCKED and steps the trim code `d` until A
meets TRIM_TARGET. A higher `d` delays the TDC start, which moves the boundary later, so the loop
holds e later and A grows. The code starts at mid-scale (32), and its 63 steps of about 0.44 ps
reach about 14 ps to either side.

The measurement uses the ring's own response to a missing pulse. Once every TRIM_INTERVAL dither
periods (4 by default, about 33 cycles) the sequencer holds `inj_en` low for one cycle, and one
pulse is not made. With e0 the reading of the pulse before the skip, e1 that of the missed pulse
and e2 that of the next one, the trim takes the jump as the double difference

    jump = (e2 - e1) - (e1 - e0)

in half-LSB units. The FTL is held from the reading e0 on, so the fine code and with it the
ring's slip are the same over both cycles. The slip then cancels, and the jump equals A(e0)
whatever the phase of the fine code's limit cycle. A single difference e2 - e1 measures the slip
instead, which one fine code moves by 1.4 ps. All three readings are taken with the trim's own
dither code rather than the loop's, so that e0 and e1, which lie close together, quantise alike.
The skips visit the loop's eight dither steps in turn, and the trim's code moves on once every
eight skips, so 64 skips pair every dither step with every trim code. The mean jump is then
resolved to about 1/8 LSB.

After 64 TRIM_ROUNDS skips the sum is compared with 4 TRIM_ROUNDS TRIM_TARGET, which is the same
mean jump with the target in 1/32 LSB:

    sum > 4 R TARGET    d <- d - 1        (A too large)
    sum < 4 R TARGET    d <- d + 1
    otherwise           d kept

At the reset values a step of `d` takes about 2110 cycles (8.45 us), so an offset of 4 ps is taken
out in about 75 us, after which `d` moves between the two codes on either side of the target.
TRIM_TARGET is 39 at reset, which is 4.45 ps at the TDC page's LSB of 3.649 ps (tt, N = 16). The
LSB stays close to the same picoseconds over N (see the gain normalisation), so one value serves
every N.

The skip must not look like a loss of lock. The FTL is held for the reading before the missed
pulse, the missed and the jumped reading and the three after them, while the pulses pull the ring
back. The two readings after the missed pulse are left out of the saturation count.
Lock detect is not involved, because it only runs in TRACK.

If a step would take `d` below 0 or above 63, the trim leaves `d` at the rail, sets trim_fail
(STATUS bit 2) and stops skipping. Lock is kept. A write to TRIM or TRIM_CONTROL clears the flag
and starts the trim again. `d` keeps its trimmed value through a loss of lock, a calibration and
an NDIV write, and a write to TRIM loads a new value.

The trim runs only in LOCKED after a calibration, with TRIM_CONTROL bit 0 set. Its first skip
comes TRIM_INTERVAL dither periods after lock, so it adds nothing to the cold start. It never runs
on the preset path, so a run started in lock through the loop harness sees no skip and keeps `d`
at its TRIM value. Write 0 to TRIM_CONTROL to hold it off after a calibration.

Each skip leaves the output late by up to A for a few cycles while the pulses pull it back. By
estimate, not by a run, this is about 0.9 ps rms of deterministic jitter at the reset interval,
with sidebands at multiples of fref/33, while the trim runs. The trim therefore stops skipping once
it has settled: when a decision finds A on the target, or when `d` turns back after a step the
other way. It then sets trim_settled (STATUS bit 3) and holds `d`. A write to TRIM or
TRIM_CONTROL, or a new entry to LOCKED, clears trim_settled and starts the trim again. When
a decision turns back, the trim keeps whichever of the two codes missed the target by less in
its own decision, rather than always stepping back.

With multiphase injection (INJ_MODE) a skipped cycle misses all five pulses, because the line of
the later pulses is armed by the same `inj_en`, so the jump still measures the whole advance A.
The five pulses give 4.5 ps about 9 ps lower in e than the pulse on p1 alone, so at tt the trim
settles near `d` = 10 instead of 31 (the injection page, Multiphase injection). A write to
INJ_MODE does not restart the trim, so write TRIM or TRIM_CONTROL after it. Write INJ_MODE while
the loop is parked or before a calibration. A write in LOCKED moves e by about 6 ps at once, the
dithered readings then saturate, and the sequencer can fall back to FLL, because nothing in the
logic handles the switch yet.

Note that the jumped reading must stay inside the TDC. At SETPOINT 2 it reaches code 4 with the
dither. At a SETPOINT of 5 or more the jump can saturate, and a saturated jump reads short, which
steps `d` the wrong way. The logic bench takes the dither steps as exact eighths of an LSB. The
TDC page found a dither span of 0.65 LSB at ss and 0.98 LSB at ff, and how that moves the measured
A has not been run.

## cal_fail, retries and N writes

A write to NDIV restarts the calibration from BAND with injection off, whatever the state,
unless the sequencer is parked in RESET after a stop. The gain trim is measured again with it,
because it belongs to the band.

The sequencer sets cal_fail (`status[1]`) and parks in FAIL when:

- an end band misses the target at its far fine rail (target above band 0 or below band 63),
- the gain count D is not positive or gives no mantissa,
- three attempts fail, where an attempt is a TRACK that runs 128 cycles without lock, four FLL
  windows without an exit, or a second rail move in a row (which also restarts BAND).

In FAIL injection is off, the divider is held and `c` and `f` keep the values they had. The state
is left only by a register write: NDIV or a calibrate command restarts BAND, a start takes the
preset path, and a stop returns to RESET. A successful lock clears the attempt count.

## TDC decode and FTL

The TDC word is captured on the falling edge of `clk`, about 2 ns after the stop edge. The FTL
acts on it at the next rising edge, so the fine code moves one reference cycle after the pulse
that the reading measured. The sequencer, the set-point trim and the register file take the
decoded reading from one register loaded at that rising edge, and act a cycle later. The decode
counts ones, so a bubble moves the reading by no more than its own size.

    k  = number of ones in t                     (0 to 8)
    r2 = 2k - 2S + 1                             (half-LSB units)

S is SETPOINT (1 to 7, reset value 2), and the loop holds e on the boundary between codes S - 1
and S. The reset value puts e* near -3.5 ps, where the pulse advances the ring by about 4.5 ps.
The reading is positive when the ring is slow, so a positive reading lowers the fine code. At
each rising edge in TRACK or LOCKED the filter computes

    I <- sat(I - KI r)
    f <- clamp(round(I - KP r), 0, 127)

with KI = m 2^-s from GAIN (or KI_MANTISSA and KI_SHIFT on the preset path) and KP = KP / 16,
both in fine codes a LSB. The new integrator value is used in the same edge. The integrator has
7 integer and 16 fractional bits and saturates.

The filter's arithmetic does not fit in the 2 ns between the falling-edge capture and the next
rising edge at the slow corner. In the full cycle after each rising edge the FTL therefore works
out the next (I, f) for each of the nine counts k = 0 to 8, with SETPOINT folded into each
reading, and after the falling edge only the ones count and a 9:1 select remain. KI, KP and
SETPOINT are copied into the FTL in every load cycle before TRACK except the last one, so they
never change in TRACK or LOCKED and have settled two cycles before the first step. Their paths
still close in one period (0.77 ns to spare at the slow corner, doc/flow.md), so the SDC sets no
multicycle path for them. A write of KI_MANTISSA, KI_SHIFT, KP or SETPOINT in TRACK or LOCKED
reaches the FTL at the next entry to INJ.

## Registers

Addresses are byte addresses on the 16-bit APB port. Unused bits read 0.

| address | name | access | bits | reset | description |
|---|---|---|---|---|---|
| 0x00 | CONTROL | W | [0] start, [1] stop, [2] calibrate | 0 | single-cycle commands, read 0 |
| 0x04 | COARSE | RW | [5:0] | 32 | coarse code in RESET and on the preset path |
| 0x08 | FINE | RW | [6:0] | 64 | fine code in RESET and on the preset path |
| 0x0C | NDIV | RW | [4:0] | 16 | divide ratio, a write restarts BAND |
| 0x10 | PULLIN | RW | [7:0] | 60 | pull-in length in injected pulses |
| 0x14 | KI_MANTISSA | RW | [4:0] | 21 | integral gain mantissa, preset path, taken by the FTL before TRACK |
| 0x18 | KI_SHIFT | RW | [3:0] | 6 | integral gain shift, preset path, taken by the FTL before TRACK |
| 0x1C | KP | RW | [7:0] | 0 | proportional gain in 1/16 fine code a LSB, taken by the FTL before TRACK |
| 0x20 | STATUS | R | [0] locked, [1] cal_fail, [2] trim_fail, [3] trim_settled, [5:4] failed attempts, [11:8] state | 0 | |
| 0x24 | CODES | R | [6:0] f, [13:8] c | | codes in use |
| 0x28 | INTEGRATOR | R | [15:0] | | integrator, 7 integer and 9 fractional bits |
| 0x2C | TDC | R | [7:0] captured word, [11:8] k | | last TDC reading, registered on the rising edge |
| 0x30 | READING | R | [15:0] | | r2, sign extended, registered on the rising edge |
| 0x34 | COUNT | R | [7:0] | | `clk_cnt` edges in the last reference cycle |
| 0x38 | COUNT_TOTAL | R | [11:0] | | running `clk_cnt` count |
| 0x3C | SETPOINT | RW | [2:0] | 2 | upper TDC code of the set-point boundary, a write of 0 is ignored, taken by the FTL before TRACK |
| 0x40 | TRIM | RW | [5:0] | 32 | TDC start-delay trim code `d` in use, a write loads it and restarts the set-point trim |
| 0x44 | DITHER | RW | [0] enable | 1 | dither on in TRACK and LOCKED |
| 0x48 | GAIN_TARGET | RW | [15:0] | 1260 | K of the gain normalisation, 8 fraction bits |
| 0x4C | FLL_SLOW | RW | [7:0] | 74 | FLL target, 2^16 a / (1 + a) |
| 0x50 | INJ_SLOW | RW | [7:0] | 115 | pull-in slip, 2^16 b / (1 + b) |
| 0x54 | KI_CAL | R | [4:0] m, [11:8] s | 21, 6 | integral gain from GAIN |
| 0x58 | GAIN_COUNT | R | [15:0] | | D from GAIN |
| 0x5C | CAL_CODES | R | [6:0] FLL code, [14:8] INJ code | | |
| 0x60 | CAL_COUNT | R | [15:0] | | last window count |
| 0x64 | TRIM_CONTROL | RW | [0] enable | 1 | set-point trim in LOCKED after a calibration, a write clears trim_fail and restarts the trim |
| 0x68 | TRIM_TARGET | RW | [6:0] | 39 | target A in 1/32 LSB |
| 0x6C | TRIM_INTERVAL | RW | [3:0] | 4 | dither periods from one skip to the next, 0 acts as 1 |
| 0x70 | TRIM_ROUNDS | RW | [3:0] | 1 | rounds of 64 skips for each step of `d`, 0 acts as 1 |
| 0x74 | INJ_MODE | RW | [0] multiphase | 0 | 0 pulses p1 alone, 1 pulses every ring node (the injection page, Multiphase injection) |

## Preset path and the loop harness

A start command (CONTROL bit 0) from any state goes straight to INJ with `c` from COARSE and `f`
from FINE, runs PULLIN pulses of pull-in and restarts the divider, then tracks with KI_MANTISSA
and KI_SHIFT. On this path a TRACK timeout and a loss of lock return to INJ instead of FLL, and
the rail rule is off. A stop command (bit 1) parks the sequencer in RESET, where `c` and `f`
follow the preset registers and an NDIV write does not start a calibration. A calibrate command
(bit 2) leaves the preset path and starts BAND.

`benches/loop_harness.sv` wraps `ctrl` for the XSPICE `d_cosim` model in the loop and model
decks. Its ports are, in this order, `ref`, `clk_cnt`, `t[7:0]`, `q[3:0]`, then `c[5:0]`,
`f[6:0]`, `n[4:0]`, `cal16`, `ce`, `inj_en`, `div_rst`, `locked`, `d[5:0]`, `u[2:0]`, `inj_mode`. Vectors map
MSB first. Because `ref` is a SystemVerilog keyword, the port is the escaped name `\ref `, which
VPI reports as `ref`. Every bridge into the logic must use one threshold (`in_low` = `in_high`),
because an X between two thresholds reaches Icarus as an extra rising edge.

The harness reads `preset.txt` from the working folder. Each line is `key value` with a decimal
value, and blank lines and lines starting with `#` are skipped. The keys are `coarse`, `fine`,
`ndiv`, `pullin`, `ki_mantissa`, `ki_shift`, `kp`, `setpoint`, `trim`, `dither` and `mode` (INJ_MODE). A missing
file, an unknown key, a value out of range or any other text makes the harness print an error and
stop with `$fatal`.

The harness holds `rst_n` low for 2 cycles and waits 2 for the synchroniser, all on a 5 GHz bus
clock of its own, so the deck spends no reference cycles on set-up. It then writes stop, which
parks the calibration that starts after reset, and one register per key in file order.

- With a `coarse` or `fine` key it writes start, moves the logic to the reference, and INJ
  begins on the next reference edge.
- Without either it moves to the reference and writes calibrate there, so the whole cold start,
  BAND included, runs on the reference.

Every rising edge of `ref` adds one line to `ctrl_log.txt`, sampled 1 ps after the edge so that
the new codes are shown.

| column | content |
|---|---|
| `time_ps` | time of the rising edge in ps |
| `state` | RESET, BAND, GAIN, FLL, INJ, TRACK, LOCKED or FAIL |
| `t` | captured TDC word, `t[7]` first |
| `k`, `r2` | decode of that word, used at this edge |
| `f`, `c` | codes after this edge |
| `locked` | lock status |
| `count` | `clk_cnt` edges per reference cycle |
| `u`, `d` | dither and trim codes in force at this edge's pulse |

## Logic bench

`benches/logic.py` compiles `benches/logic/tb_logic.sv` with `rtl/` in Icarus and closes the
loop around the model's equations, once for each corner's parameters in
`tests/cases/logic_params_{tt,ss,ff}.txt`:

    e[k] = e[k-1] - A(e[k-1]) + Tref (N fref - f[k]) / f[k]
    f    = 1 / (T0 + c Tc + code Tf)
    r[k] = 2 + floor((e[k] + LSB u[k] / 8 - B) / LSB),    LSB = alpha / f, read one cycle late
    B    = e* + shift + (d - 16) step

The period is linear in both codes through the DCO page's fmax and fmin, with Tf from its Kfine
at 4 GHz. A(e) is linear between the injection page's recorded points, zero 10 ps below the first
and held beyond the last. The tt set-point and LSB come from the TDC page, and ss and ff use the
plan's values because the TDC has no set-point run there yet. The trim step comes from the TDC
page at each corner. The boundary B is shifted only in the trim cases. Each file names its
sources.

A pulse is missed only when `inj_en` is low at a rising edge. After one missed pulse the ring
keeps its phase, and after two or more the next pulse is placed at the case's start phase, as at
a cold start.

The bench makes the divider from the modelled ring phase: every falling ring edge samples `ce`,
every rising edge with `ce` sampled high steps `q`, and win follows `q` = 15. The TDC measures
against the ring edge that the divider marks after its restart, so a ring that slips a cycle
saturates the TDC as the circuit would. It runs 40 cases at each corner, two corners at a time:

| case | checks |
|---|---|
| `cold_nN_phaseP` | N = 13, 16, 19, first pulse at -0.495, -0.375, -0.25, -0.125, 0.125, 0.25 and 0.375 of a period, and 1 ps after p1 has fallen |
| `fll_one_count_fast`, `_slow` | ring moved by one count of a 128-cycle window right after FLL |
| `band_step_0` to `_4` | target moved across one band step in fifths |
| `above_top_band`, `below_bottom_band` | N = 31 at 270 MHz and N = 8 at 125 MHz, which must end in FAIL |
| `write_n_while_locked` | N = 17 written while locked at 16 |
| `phase_jump_early`, `_late` | ring phase moved by half a period while locked, 8 cycles after a skip |
| `reset_during_gain` | reset 20 cycles into GAIN |
| `drift_to_fine_rail` | ring slowed 2.5e-5 a cycle while locked until the band moves |
| `trim_setpoint_late` | N = 16, boundary placed so that the loop holds e 4 ps after the e where A(e) = 4.5 ps; 16 decisions of the trim |
| `trim_out_of_range` | as above with 12 ps, which needs `d` below 0; up to 20 decisions |

A locking case passes when LOCKED holds for 128 cycles with e within 1.5 LSB of the dithered
set-point, starting within 4 us of reset, the N write, the jump or the band move. A cal_fail case
passes when `status[1]` is set within 4 us and the codes, `inj_en` and the state then stay put
for 64 cycles. The trim cases must hold LOCKED in every cycle from lock to the end.
`trim_setpoint_late` passes when the mean e over its last two decisions lies within one trim step of
the e where A(e) = 4.5 ps, with trim_fail clear. `trim_out_of_range` passes when trim_fail is set
with `d` at 0, and lock, `d` and the absence of skips then hold for 2176 cycles. The lock watch
passes over the jumped reading after each skip. In every case these must also hold: BAND keeps a
band no more than 2 counts further from the target than either neighbour, the ring leaves FLL
slow, `inj_en` changes only on a falling edge, a single missed pulse comes only in LOCKED, the FTL
does not move at the jumped reading, eight dither codes in a row away from a skip are all
different (judged a cycle late, because the trim's code on the first reading of a skip shows
before the skip does), `u` is 0 outside TRACK and LOCKED, and `d` moves only in LOCKED, one code
at a time.

Every cold start also checks the loop gain. At each FTL step in TRACK the bench divides the
integrator's change by the reading that it presented for the pulse one cycle before, which gives
the KI that the FTL applies in fine codes a LSB, and compares it with K N / (16 D), with K =
GAIN_TARGET / 256 and D the count difference of its own ring model between fine codes 16 and 112
in 96 cycles (from the corner's Kfine). A step off by more than 5 % fails the case, and so does a
cold start without any step to check. The check therefore catches a wrong gain arithmetic, a
wrong shift in the FTL and a latency other than one cycle.

`benches/logic/tb_reset.sv` asserts reset with `t`, `q` and `clk_cnt` unknown, runs the
calibration, the preset path, every register read and a second reset, and counts the output bits
(49 of them, `prdata` included) that are ever X or Z. It reads every address up to TRIM_ROUNDS.

    .venv/bin/python benches/logic.py --run-dir build/runs/logic

It prints `failures`, `cal_fail_flagged` and `reset_unknowns` on stdout, a line for every case on
stderr, and exits non-zero when a compile, a simulation or a line of its output fails. Add
`+only=NAME +trace` to a `vvp` run of `tb_logic.vvp` in the run folder to follow one case.

### Results

These figures come from the logic closed around the model's equations in Icarus, not from the
schematic (`signoff sim signoff/ringinject.toml logic` on the tree of this page's commit, run
build/runs/logic_fllnear/spec/logic/tt, 29 s of CPU).

| corner | cold start N = 13, 16, 19 (us) | band steps (us) | N write (us) | phase jump (us) | reset in GAIN (us) | rail move (us) | failures |
|---|---|---|---|---|---|---|---|
| tt | 2.79, 2.90, 2.88 | 2.87 to 2.90 | 2.79 | 1.13, 1.13 | 2.87 | 1.76 | 0 |
| ss | 2.77, 2.79, 2.88 | 2.75 to 2.79 | 2.74 | 1.16, 1.16 | 2.79 | 1.73 | 0 |
| ff | 2.77, 2.90, 2.85 | 2.79 to 2.90 | 2.79 | 1.13, 1.13 | 2.90 | 1.76 | 0 |

Every count after a band move now opens 7 cycles after it instead of 2, which adds about 30
cycles (0.12 us) to a cold start, by count of its windows. The KI that the FTL applied lay within -1.3 to
+2.1 % of K N / (16 D) over every cold start of the three corners.

The cold start does not depend on the start phase, because the pull-in has always caught the ring
before the divider restarts. The longest walk, from -0.495 of a period at N = 13, takes 22 pulses
of the 60. No cold start took a second FLL window: each ended within 2.9 us, and a window adds 0.6 us.
Both cal_fail cases were
flagged at every corner (cal_fail_flagged 1), and the reset test found no unknown output bit.
The ring left FLL 3.1 to 7.3 ps slow a cycle in the model, and GAIN set KI to 24/2^8 at tt and
ff and 23/2^8 at ss at N = 16 (g of 0.035 to 0.036 at the bench's LSB).

| corner | trim step (ps) | `d` when settled | last step | mean e from A = 4.5 ps, last two decisions (ps) | skips | out of range: `d` at 0 after |
|---|---|---|---|---|---|---|
| tt | 0.436 | 32 to 23 | 75.5 us | +0.03 | 637 | 16 steps, 134.7 us |
| ss | 0.52 | 32 to 24 | 84.0 us | -0.07 | 637 | 16 steps, 134.7 us |
| ff | 0.407 | 32 to 22 | 84.0 us | -0.10 | 701 | 16 steps, 134.7 us |

Every trim case held LOCKED throughout, and each out-of-range case set trim_fail at the next decision.
At the bench's LSB (3.75 to 3.77 ps at N = 16) the target of 39/32 LSB stands for 4.57 to 4.59 ps,
0.15 to 0.2 ps of e later than the bench's reference. The decisions of the double difference
miss the true A(e0) by up to about 0.4 ps in this bench, the LSB/8 resolution of the dithered
reading. At ff the trim turned back between `d` = 22 and 23, where the held e lies -0.07 and
+0.34 ps from the reference, and kept 22, whose decision had missed the target by less. Settling
on the code it turned back to instead ended 0.43 ps late, over the bound of 0.41 ps.

Not exercised by a case: a second rail move in a row, four FLL windows without an exit, and a
mantissa out of range. The preset path's three failed attempts are covered by `tb_sequencer`.

### Planted fault

`tests/faults/logic_band_compare.patch` makes the band search keep the farther of the two bands
that bracket the target. The fine span still reaches the target from there, so every case locks,
but the band check fails in 15 cases (28 failures). `tests/faults/logic_ki_shift.patch` shifts
the FTL's integral step one place too far, so the loop runs at twice the KI that GAIN set, and
the gain check fails every cold start (114 cases). Both were run with the bench on a patched copy
of the tree outside the project, where the unpatched tree gave no failure.

## Testbenches

The unit testbenches are in `tests/rtl/` and are run with the bench's own checks by
`tests/test_rtl.py`.

    .venv/bin/python -m pytest -q tests/test_rtl.py

| testbench | checks |
|---|---|
| `tb_decode_sign` | r2 and the lock window for every k and set-point, a bubble word, a slow reading lowers f and a fast one raises it |
| `tb_trim` | the set-point trim alone on a synthetic TDC: a jump 1/32 LSB over and under the target steps `d` down and up, so do twice and half the target, 64 skips a step at least 4 dither periods apart, every pairing of dither codes, 5 held readings a skip, on turning back the code whose decision missed by less, no skip while idle or after a failure, trim_fail at both rails and its clearing |
| `tb_sequencer` | the preset path: a stop parks, f held in pull-in, release after PULLIN pulses, lock, loss of lock, three failed attempts to FAIL, restart, closed loop on a ring model |
| `tb_count` | per-cycle count at one edge a cycle, at 600 MHz and with the clock stopped |
| `tb_harness` | the harness with a ring model reaches LOCKED, its log and dither, and a cold start from BAND |

The test also runs one cold start of the logic bench, its parameter checks, the reset test (and
against `ctrl_unknown_stub.sv`, which must count 5 bits), the bench's output parsing, the harness
port order and its rejection of a bad `preset.txt`.
