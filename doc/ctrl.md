# Loop control (ctrl)

The loop control is synthesisable SystemVerilog in `rtl/`. It runs on the 250 MHz reference
(`clk`), decodes the TDC word, runs the frequency-tracking loop (FTL) on the fine code, and
sequences injection and the divider restart. It also counts the retimed divider output in a
second clock domain and holds a small APB register block. In this version the coarse code, the
divide ratio and the starting fine code come from preset registers. Band search, gain
normalisation and the FLL are not included yet.

| module | file | function |
|---|---|---|
| `ctrl` | `rtl/ctrl.sv` | top level, TDC capture, falling-edge outputs |
| `tdc_decode` | `rtl/tdc_decode.sv` | ones count and reading |
| `ftl` | `rtl/ftl.sv` | integral and proportional filter on the fine code |
| `sequencer` | `rtl/sequencer.sv` | states, pull-in, lock detect, retries |
| `count_sync` | `rtl/count_sync.sv` | gray counter on `clk_cnt` and its crossing |
| `ctrl_regs` | `rtl/ctrl_regs.sv` | APB register block |
| `reset_sync` | `rtl/reset_sync.sv` | reset synchroniser, one for each clock |

## Ports

| port | dir | width | description |
|---|---|---|---|
| `clk` | in | 1 | reference clock, 250 MHz |
| `clk_cnt` | in | 1 | retimed divider output (the window), counted in its own domain |
| `rst_n` | in | 1 | reset, asserted low asynchronously, released through a synchroniser in each domain |
| `t` | in | 8 | TDC thermometer word, `t[0]` is the first tap |
| `q` | in | 4 | divider state bits, reserved for calibration and not used yet |
| `psel`, `penable`, `pwrite` | in | 1 | APB control |
| `paddr` | in | 8 | byte address |
| `pwdata` | in | 16 | write data |
| `prdata` | out | 16 | read data, valid in the access phase |
| `pready` | out | 1 | tied high, so every transfer takes two cycles |
| `c` | out | 6 | coarse code, higher is slower |
| `f` | out | 7 | fine code, higher is slower |
| `n` | out | 5 | divide ratio |
| `cal16` | out | 1 | divide-by-16 for calibration, held low in this version |
| `ce` | out | 1 | divider clock enable, held high in this version |
| `inj_en` | out | 1 | injection enable, changes on a falling edge of `clk` |
| `div_rst` | out | 1 | divider reset, changes on a falling edge of `clk` |
| `status` | out | 2 | `status[0]` locked, `status[1]` cal_fail |

Every output is driven from a register or a constant and is known from the moment `rst_n` is
asserted, so the XSPICE bridges never see X or Z.

## Operation

After reset the block waits in RESET with injection off, the divider held and the codes
following the preset registers. You start it by writing 1 to bit 0 of CONTROL.

| state | code | action | exit |
|---|---|---|---|
| RESET | 0 | `c`, `f`, `n` follow the presets, `inj_en` low, `div_rst` high | start written |
| INJ | 4 | `inj_en` set, fine code loaded from FINE and held, divider released after the pull-in | PULLIN + 3 cycles after entry |
| TRACK | 5 | FTL on the TDC reading | 32 readings in a row in the lock window, or 128 cycles |
| LOCKED | 6 | FTL on the TDC reading, `status[0]` set | 4 readings outside the lock window within the last 16 |
| FAIL | 7 | `inj_en` low, divider held, codes parked, `status[1]` set | start written |

The INJ timing is set by the analog blocks. `inj_en` rises on the first falling edge in INJ, and
pulse_gen makes the first pulse on the next rising edge. After PULLIN injected pulses `div_rst`
falls on a falling edge, and retime_ff releases the divider on the next injected edge. The
reading from the first divided edge is skipped, so the first reading used in TRACK comes from
the second window after the release.

TRACK without lock for 128 cycles counts as a failed attempt. The first two failures restart
INJ with the divider held again and the fine code reloaded from FINE (injection stays on). The
third failure moves to FAIL. A start write from any state restarts INJ and clears the attempt
count, and a stop write (bit 1 of CONTROL) returns to RESET.

## TDC decode and FTL

The TDC word is captured on the falling edge of `clk`, about 2 ns after the stop edge, and is
used at the next rising edge. The decode counts ones, so a bubble moves the reading by no more
than its own size.

    k  = number of ones in t                     (0 to 8)
    r  = k - S + 0.5 LSB,  held as r2 = 2k - 2S + 1   (half-LSB units)

S is the SETPOINT register (1 to 7, reset value 2). The loop holds e on the boundary between
codes S - 1 and S, and the lock window is k = S - 1 or S. The reset value puts e* near -3.5 ps,
where the pulse advances the ring by about 4.5 ps. The TDC was drawn with its 3|4 boundary near
3.5 ps, where the advance is about 8 ps and the spur would sit at the -30 dBc limit. The reading
is positive when the ring is slow (e above the set-point). Because a higher fine
code makes the ring slower, a positive reading must lower the fine code. At each rising edge in
TRACK or LOCKED the filter computes

    I <- sat(I - KI * r)
    f <- clamp(round(I - KP * r), 0, 127)

with KI = KI_MANTISSA * 2^-KI_SHIFT and KP = KP / 16, both in fine codes per LSB. The new
integrator value is used in the same edge, so the loop has only the one cycle of TDC latency
of the loop equations. The integrator has 7 integer and 16 fractional bits and saturates at 0 and
just below 128 instead of wrapping. Rounding is half up. The reset gains (KI = 21 * 2^-6 = 0.33,
KP = 0) give a loop gain of about 0.09 a cycle with a fine step of 1.1 ps of e and a 4 ps LSB.

## Frequency count

A 12-bit counter on `clk_cnt` is kept in gray code and crosses into the `clk` domain through two
flops. Each reference cycle the converted value is differenced with the previous one, which gives
the number of `clk_cnt` rising edges per reference cycle (1 in lock, where the window rises once
per cycle). The difference lags the edges by about two cycles. The testbench checks the crossing with a
600 MHz count clock, about the fastest divided output at the ff corner.

## Registers

Addresses are byte addresses on the 16-bit APB port. Unused bits read 0.

| address | name | access | bits | reset | description |
|---|---|---|---|---|---|
| 0x00 | CONTROL | W | [0] start, [1] stop | 0 | single-cycle commands, read 0 |
| 0x04 | COARSE | RW | [5:0] | 32 | coarse code |
| 0x08 | FINE | RW | [6:0] | 64 | starting fine code |
| 0x0C | NDIV | RW | [4:0] | 16 | divide ratio |
| 0x10 | PULLIN | RW | [7:0] | 25 | pull-in length in injected pulses |
| 0x14 | KI_MANTISSA | RW | [4:0] | 21 | integral gain mantissa |
| 0x18 | KI_SHIFT | RW | [3:0] | 6 | integral gain shift |
| 0x1C | KP | RW | [7:0] | 0 | proportional gain in 1/16 fine code per LSB |
| 0x20 | STATUS | R | [0] locked, [1] cal_fail, [5:4] failed attempts, [11:8] state | 0 | |
| 0x24 | CODES | R | [6:0] f, [13:8] c | | codes in use |
| 0x28 | INTEGRATOR | R | [15:0] | | integrator, 7 integer and 9 fractional bits |
| 0x2C | TDC | R | [7:0] captured word, [11:8] k | | last TDC reading |
| 0x30 | READING | R | [15:0] | | r2, sign extended |
| 0x34 | COUNT | R | [7:0] | | `clk_cnt` edges in the last reference cycle |
| 0x38 | COUNT_TOTAL | R | [11:0] | | running `clk_cnt` count |
| 0x3C | SETPOINT | RW | [2:0] | 2 | upper TDC code of the set-point boundary; a write of 0 is ignored |

## Loop harness

`benches/loop_harness.sv` wraps `ctrl` for the XSPICE `d_cosim` model in the loop deck. Its ports
are, in this order, `ref`, `clk_cnt`, `t[7:0]`, `q[3:0]`, then `c[5:0]`, `f[6:0]`, `n[4:0]`,
`cal16`, `ce`, `inj_en`, `div_rst`, `locked`. Vectors map MSB first, so the deck lists
`t7` to `t0`. Because `ref` is a SystemVerilog keyword, the port is the escaped name `\ref `,
which VPI reports as `ref`. Every bridge into the logic must use one threshold
(`in_low` = `in_high`), because an X between two thresholds reaches Icarus as an extra rising edge.

The harness reads `preset.txt` from the working folder. Each line is `key value` with a decimal
value, and blank lines and lines starting with `#` are skipped. The keys are `coarse`, `fine`,
`ndiv`, `pullin`, `ki_mantissa`, `ki_shift` and `kp`. A missing file, an unknown key, a value out
of range or any other text makes the harness print an error and stop with `$fatal`.

The harness holds `rst_n` low for the first 2 reference cycles, waits 2 cycles for the
synchroniser, writes one register per key in file order (2 cycles each) and then writes start.
Keys left out keep their reset values, so you shorten the start-up by listing only the keys that
differ. With the three keys `coarse`, `fine` and `pullin`, INJ begins on the 13th rising edge.

Every rising edge of `ref` adds one line to `ctrl_log.txt` in the working folder, sampled 1 ps
after the edge so that the new codes are shown.

| column | content |
|---|---|
| `time_ps` | time of the rising edge in ps |
| `state` | RESET, INJ, TRACK, LOCKED or FAIL |
| `t` | captured TDC word, `t[7]` first |
| `k`, `r2` | decode of that word, used at this edge |
| `f`, `c` | codes after this edge |
| `locked` | lock status |
| `count` | `clk_cnt` edges per reference cycle |

## Testbenches

The testbenches are in `tests/rtl/` and are run by `tests/test_rtl.py`.

    cd /work/main && .venv/bin/python -m pytest -q tests/test_rtl.py

| testbench | checks |
|---|---|
| `tb_decode_sign` | r2 = 2k - 2S + 1 and the lock window for k = 0 to 8 at every set-point S, the reset value of SETPOINT, a bubble word, a slow reading lowers f and a fast one raises it |
| `tb_sequencer` | `inj_en` and `div_rst` change only on falling edges, f held in pull-in, release after PULLIN pulses, lock and loss of lock, three failed attempts to FAIL, restart, closed loop on a ring model |
| `tb_reset_unknowns` | no output or register is X or Z after reset, with unknown `t`, `q` and `clk_cnt` |
| `tb_count` | per-cycle count at one edge a cycle, at 600 MHz and with the clock stopped |
| `tb_harness` | the harness with a ring model reaches LOCKED, and its log is checked by the test |

The test also checks the harness port order and that a missing or malformed `preset.txt` fails
the run.

## Rules for the calibrating sequencer

Band search, gain normalisation and FLL come with the next part of this block. The following
rules, found by reading the plan, are part of its description.

- A pulse that lands while p1 is low does nothing, so a ring that leaves FLL only slightly slow
  can drift for tens of cycles before its falling edge meets the pulse (about 31 cycles at
  N = 13 with 3.5 ps a cycle, 99 cycles when FLL exits one count off). During pull-in the ring
  must be held a known amount slow (about 7 ps a cycle for about 60 cycles), and the divider
  restarted only after that, from an injected edge.
- Cold start must be run from several ring phases, including the one that needs the longest
  drift, not from one phase.
- The divider's q bits count up from 15 after reset, and win rises as q goes from 14 to 15, so
  the divided edges since the reset are 16 k + ((q + 1) mod 16), where k is the number of win
  rising edges (see `doc/divider.md`). A count that reads q as the plain low bits is off by up to
  16 edges.
