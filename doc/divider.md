# Divider and retime

The divider counts rising edges of the ring node p4 and marks every Nth one. Its output dout
becomes the TDC window win in the retime block, and during calibration the same chain, forced
to divide by 16, gives the low four bits of the frequency count. The chain is four 2/3 cells in
true single-phase clock (TSPC) logic with range extension, so N runs from 8 to 31. All figures
on this page come from the schematic.

## Ports

| block | port | direction | use |
|---|---|---|---|
| divider | vdd, vss | supply | |
| divider | clk | in | ring node p4 (4+4 fins of gate load) |
| divider | ce | in | clock enable from ctrl, sampled on falling edges of clk |
| divider | n4..n0 | in | divide ratio N in binary |
| divider | rst | in | active-high reset, from the retime block |
| divider | cal16 | in | forces divide by 16 |
| divider | dout | out | high for one clk period once every N periods |
| divider | q3..q0 | out | chain state, a binary count in cal16 (see below) |
| retime | dout, p2 | in | divider output and ring node p2 (2+2 fins) |
| retime | pulse_copy, div_rst | in | TDC start pulse and the divider reset from ctrl |
| retime | win | out | TDC window and count clock clk_cnt |
| retime | rst | out | divider reset |
| retime_ff | d, ck, q | in, in, out | D flip-flop on the rising edge of ck |

## Normal operation

### Clock gate

The first cell is clocked by ck, a NAND of clk and an enable, so ck falls on every enabled
rising edge of clk. Every flop in the chain triggers on the falling edge of its clock. The
enable is ce, sampled on the falling edge of clk by a small C2MOS master-slave flop, and gated
by rst. It therefore changes only while clk is low, and a count window opens and closes on
whole clk cycles with no runt pulse.

### 2/3 cells

Cell i holds a prescaler flop p and a modulus flop m. On each falling edge of its clock:

    p <= not (p or (m and n_i and not cal16))
    m <= p and mod_i

mod_i is m of the next cell. mod_3 is tied active, and mod_2 = m_3 or (not n4 and not cal16),
which takes the last cell out of the loop when n4 is low. Cell i + 1 is clocked by pb_i (not
p_i), so it steps when p_i rises. Each cell divides by 2, and by 3 once per output cycle when
its bit is set, which gives N = 16 n4 + 8 n3 + 4 n2 + 2 n1 + n0. With n4 low the ratio is
8 + 4 n2 + 2 n1 + n0 whatever n3 is, so ratios below 8 cannot be set.

### Output and reset

dout comes from its own flop, dout <= p_0 and m_1. This is the function of m_0, but the flop
resets low. While rst is high the chain holds p = 0000, m = 1111, dout = 0 and ck high. That is
the state just after a dout rising edge, with every cell clock high, so the reset devices only
fight keepers. After the release, dout rises on clk rising edge number N - 1 (counting from 0)
and then every N edges, for any N.

You must release rst while clk is low. In the loop, rst falls 13 to 23 ps after the injected
edge t0, which leaves at least 40 ps (ss, N = 19) before p4 rises at t0 + 0.3T. In calibration,
release rst while ce is low.

### Window

The retime block holds two retime_ff flops. One samples div_rst on the rising edge of
pulse_copy and drives rst. The other samples dout on falling edges of p2, through the clock
inverter div_inv, and drives win. dout changes 20 to 38 ps after a p4 rising edge and p2 falls
0.3T later, so win is high over [t0 + mNT - 0.4T, t0 + mNT + 0.6T) for every m >= 1 and low
otherwise, delayed by 18 to 31 ps. The delay is short enough for win to be high before p5
rises at t0 + mNT - 0.1T, with about 34 ps to spare at ss and N = 19. These figures are from the
runs without junctions. With junctions win follows its p2 fall by up to 38.1 ps (ss, N = 13),
and the spare time before p5 rises was not measured again. The reset state is chosen
so that the first window comes N cycles after t0.

## Calibration count

With cal16 high every cell divides by 2 and the chain is a ripple counter. The logic reads q
with the count of win rising edges. Note that q_i is pb_i, the complement of the prescaler
state, because cell i + 1 steps when q_i falls. Reading the p nodes instead would give a
down-count.

| property | value |
|---|---|
| q after reset | 15 (1111) |
| step | q + 1 mod 16 on each rising edge of clk that passes the clock gate |
| dout and win | rise on the edge that takes q from 14 to 15 |
| edges since reset | E = 16 k + ((q + 1) mod 16), with k the win rising edges since reset |
| counted edge | a rising edge of clk counts if ce was high at the falling edge before it |

A window of 37 edges, for example, ends with k = 2 and q = 4. Outside cal16 the q bits follow
the 2/3 cells and are not a count.

## Holding still

With ce low the first cell stops with its clock high, while cells 1 to 3 stop with their clock
at either level, depending on q. Each flop output has a keeper that works while its clock is
high, and in cells 1 to 3 the evaluate node has one that works while the clock is low. The
clock devices that discharge the latch and evaluate nodes of those cells are rvt, so a floating
high node leaks upwards. q held for 300 ns with ce low at ss and at ff, both at 105 C, and the
count carried on correctly when the clock resumed (runs build/runs/div_hold_ss_105 and
div_hold_ff_105, decks hold21.sp and hold26.sp).

## Sizes

| cell | devices | sizes | reason |
|---|---|---|---|
| div_clock | 26 | NAND 3 fins n and 2 fins p on clk, the rest 1 fin | clk may carry 4+4 fins, so the ce flop runs from its own inverter pair |
| tspc23_first | 38 | 2 fins, lvt | cell 0 runs at the clk rate, and its clock is high whenever it stops, so it needs no low-side hold |
| tspc23 | 42 | 2 fins, rvt clock devices | cell 1 is on the modulus path to dout, which must settle within one clk period |
| tspc23_ext | 46 | 1 fin | cell 2, quarter rate, with the range extension gate |
| tspc23_last | 40 | 1 fin | cell 3, eighth rate |
| div_dout | 17 | 2 fins | sets the dout delay that the window margin depends on |
| retime_ff | 11 | 1 and 2 fins | TSPC flop with an output inverter |
| div_inv | 2 | 2+2 fins | the most p2 may carry |

The divider holds 209 devices and the retime block 24. The keepers account for 39 of the 209.
Without the evaluate-node keepers the count was lost after 20 to 60 ns with ce low at ss and
105 C.

## Results

The bench runs the divider and retime on a five-stage bench ring whose node load is set so that
it runs at N x 250 MHz for each N from 13 to 19. It releases rst on a pulse_copy edge aligned
with a p1 fall, as the loop does, and counts p2 and p4 cycles against win and dout over the first
window. It then checks two cal16 windows with a freeze after each at the corner's fastest clock,
and the ratio at N = 8, 13, 19 and 31 on p4 of a line of DCO stages driven at that clock (see
Maximum frequency), two pulses at each. N = 8 and 31 are the ends of the divider's range and 13
and 19 the ends of the product's.

| figure | meaning |
|---|---|
| ndiv_errors | ratios whose first dout pulse after the release does not come on p4 rising edge N - 1 |
| window_errors | ratios at which a win or dout edge breaks the window rule |
| cal16_ok | 1 when the cal16 count, the gated clock and the hold of q are all correct |
| fmax_ok | 1 when every fmax ratio pulses after N and 2N edges |
| fmax_clock_ghz | frequency of p4 in the fmax run |
| fmax_clock_top_mv | median of p4's highest level a period in the fmax run |
| window_margin_ps | least time from a dout edge to the p2 fall that samples it |
| win_delay_ps | largest delay of a win edge after its p2 fall |
| power_mw | divider and retime supply at N = 16, over the last 16 ring periods of the run |

Every device carries its source and drain junctions. The runs below were made with
`signoff sim signoff/ringinject.toml divider --corner C -j 1 --out build/runs/div_head_C`, at the
corner's own temperature, and CPU is the bench's cpu_s figure.

| corner | temp (C) | ndiv_errors | window_errors | cal16_ok | fmax_ok | fmax_clock_ghz | fmax_clock_top_mv | window_margin_ps | win_delay_ps | power_mw | CPU (s) | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 0 | 0 | 1 | 1 | 7.900 | 613.5 | 28.4 | 29.5 | 0.026 | 269 | build/runs/div_head_tt |
| ss | 105 | 0 | 0 | 1 | 1 | 6.600 | 564.7 | 17.6 | 38.1 | 0.025 | 311 | build/runs/div_head_ss |
| ff | 0 | 0 | 0 | 1 | 1 | 9.800 | 645.5 | 34.6 | 23.4 | 0.029 | 262 | build/runs/div_head_ff |

Every divider row is met at tt, ss and ff. window_margin_ps is smallest at N = 19 and
win_delay_ps largest at N = 13. Run folders are under build/runs/ of the work tree that made
them.

### Before junctions

Without junctions, with the fmax clock from a kit BUFx4 at full swing and the fastest clocks at
7.7, 6.6 and 9.2 GHz, the bench gave the table below. It was made with the earlier bench (two
windows a ratio, a 1 ps step), which gave the same counts at ss 105 C as the later one, with the
timing figures moved as described under Step cap and run length (0, 0, 1 and 1, a window margin
of 24.61 ps, a win delay of 31.87 ps and 0.01894 mW, run build/runs/divider_cpu/final, 4 ps step).
The junctions take 4.4 to 7.3 ps off window_margin_ps, add 4.5 to 6.7 ps to win_delay_ps and
add about 25 % to power_mw.

| corner | temp (C) | ndiv_errors | window_errors | cal16_ok | fmax_ok | window_margin_ps | win_delay_ps | power_mw | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 0 | 0 | 1 | 1 | 33.7 | 23.8 | 0.020 | div_tt |
| ss | 105 | 0 | 0 | 1 | 1 | 24.9 | 31.4 | 0.019 | div_ss |
| ff | 0 | 0 | 0 | 1 | 1 | 39.0 | 18.9 | 0.023 | div_ff |
| tt | 0 | 0 | 0 | 1 | 1 | 34.2 | 23.6 | 0.019 | div_tt_0 |
| tt | 105 | 0 | 0 | 1 | 1 | 32.5 | 24.6 | 0.022 | div_tt_105 |
| ss | 0 | 0 | 0 | 1 | 1 | 27.3 | 30.3 | 0.017 | div_ss_0 |
| ff | 105 | 0 | 0 | 1 | 1 | 37.5 | 19.8 | 0.026 | div_ff_105 |

Runs outside the bench without junctions and with the kit-buffer clock, all at the corner
temperature, found:

- Every N from 8 to 31 divides correctly at 13.5 GHz at tt, 10.0 GHz at ss and 14.0 GHz at ff
  (div_fmax_tt, div_fmax_ff, and div_fmax_ss, which holds the last deck, at 11.5 GHz). At
  11.5 GHz at ss the first pulse after the release comes one edge early at even N. The path
  from a clk edge through p_0, cell 1's modulus flop and mb1 back to the output flop then takes
  about 96 ps, more than the clk period.
- cal16 counts stay consistent with ce edges stepped in eighths of a period over one period at
  tt 0 C, ss 105 C and ff 0 C (div_cephase_tt_0, div_cephase_ss_105, div_cephase_ff_0).
- With the project's DCO at tt (c = 18, f = 39, 4.05 GHz) in place of the bench ring, the window
  rule holds at N = 13, 16 and 19 with a window margin of 38 ps (div_dco_tt). p4 rises at
  t0 + 0.32T there, against 0.30T on the bench ring.

## Maximum frequency

In the core the divider's clk is the ring node p4, which the third DCO stage pulls up to vring,
the supply behind the DCO header. vring sits below vdd by the header's drop, which grows with
the ring's current and so with its frequency, so p4 never reaches vdd. The fmax run therefore
clocks the divider from the DCO's own cells: dco_header, five dco_stage instances and dco_fine,
connected as in the DCO but opened after the fifth stage. A kit BUFx4 drives p1 from a pulse
source at the corner's fastest clock, so every stage, the header and the fine bank switch as
they would in a ring at that frequency. The other loads are those of the core:

- coarse and fine codes at 0, the top band at its fastest fine code
- the multiphase injectors' drains on p2 to p5, with their gates low
- p2 clocking the window flop through div_inv, as in the retime block
- a 16+16-fin gate load on the fifth stage's output in place of stage 1
- the plates started as spice/dco.sp starts them, because a held plate takes several ns to
  settle from any other start

The divider counts rising edges of p4 from the third stage. Over the last ratio's run the bench
reads p4's frequency and the median of its highest level a period, and logs vring beside it.

| corner | clock (GHz) | vdd (mV) | vring (mV) | p4 highest level (mV) | fmax_ok | run |
|---|---|---|---|---|---|---|
| tt 25 C | 7.9 | 700 | 626.6 | 613.5 | 1 | build/runs/div_head_tt |
| ss 105 C | 6.6 | 665 | 582.1 | 564.7 | 1 | build/runs/div_head_ss |
| ff 0 C | 9.8 | 735 | 657.2 | 645.5 | 1 | build/runs/div_head_ff |

The fastest clocks are 7.9, 6.6 and 9.8 GHz at tt, ss and ff. They lie above the DCO's top band
plus 10 %, which with junctions runs at 7.17, 5.58 and 8.88 GHz at fine code 0 and 0 C (7.89,
6.14 and 9.77 GHz with the 10 %), read from the DCO testbench runs of the re-cut DCO. Note that
the divider testbench runs tt at 25 C and ss at 105 C, while the DCO's fastest band is at 0 C.
The fmax deck alone was therefore also run at 0 C, with the corner's clock and every ratio
correct:

| corner | clock (GHz) | vring (mV) | p4 highest level (mV) | fmax_ok | CPU (s) | run |
|---|---|---|---|---|---|---|
| tt 0 C | 7.9 | 630.0 | 617.5 | 1 | 179 | build/runs/div_fmax/tt_0C_7p9GHz |
| ss 0 C | 6.6 | 597.8 | 589.6 | 1 | 192 | build/runs/div_fmax/ss_0C_6p6GHz |

### What the logic counts

p4 clocks the divider in every band, and ce gates only the count. In calibration, with cal16
high, the sequencer counts the ring at each band that its binary search visits, starting at
band 32, at fine code 64. The top band (band 0) is counted only when band 1 is slower than the
target, or after a fine rail in band 1. With targets of 3.25 to 4.75 GHz this can happen only at
ss 105 C, where band 1 runs at about 4.77 GHz and band 0 at about 4.96 GHz at fine code 64. At
ff 0 C the fastest band
that a search counts is band 16 (about 6.0 GHz) and at tt 0 C band 8 (about 5.4 GHz). These band
frequencies are read from the tuning tables of the same DCO runs, between fine codes 0 and 127.
A preset coarse code can still hold the ring in band 0 while the divider runs, so the testbench
covers the whole range plus 10 %.

## Testbench

Run the bench from the project folder:

    .venv/bin/python benches/divider.py --corner ss --run-dir build/runs/div_ss

It exits non-zero when a simulation fails. The bench ring and its fit are in benches/divider.py,
so the bench needs no file outside the project. Update FMAX_GHZ there when the DCO's range
moves. tests/test_divider_bench.py covers the bench's ring fit, release measurement, the
clock line and the reading of p4's highest level.

### Ring placement

Two hold runs, with the divider held in reset and the ring at 5 and 25 fF a node, give the ring
period and the time of the first p1 fall. Both are straight lines in the node load to within
0.1 ps at ss, so the bench reads the load for each frequency and the p1 fall to release on from
these lines instead of running a hold run at every N. The kit buffer's delay from pulse_src to
pulse_copy is timed on a second pulse in the hold runs, because the first pulse, close to the
start of the run, passes 0.5 ps sooner.

After each window and cal16 run the bench checks that the ring ran within 2 % of its frequency
and that pulse_copy rose within 1 ps of a p1 fall. If either misses, it measures the ring in a
hold run at that load, refines the load once if the frequency is still off, and repeats the
run. At ss 105 C no run needed this, and pulse_copy rose 0.47 to 0.58 ps after the p1 fall
(run build/runs/divider_cpu/final).

### One window a ratio

At the release the chain holds p = 0000, m = 1111 with every cell clock high, which is its state
just after a dout rising edge, and the dout flop feeds nothing back into the chain. Every later
window therefore repeats the first edge for edge, so the bench checks one window per N, followed
by 1.5 ring periods in which dout and win must fall and stay low. In the two-window bench at ss
105 C (1 ps step, run build/runs/divider_cpu/before), the win and dout edges of the second window
matched those of the first to 0.01 ps at every N from 13 to 19. The steady-state cycle at speed
is still covered by the fmax run, which counts two pulses at each of its ratios.

The divider is held in reset from the first pulse at 0.05 ns, div_rst falls at 0.3 ns, and the
release comes on the first p1 fall after 0.5 ns (it was after 1.4 ns). The bench ring runs at its
final period from its first cycle.

### Step cap and run length

Every run uses trapezoidal integration with a 4 ps step cap, which is 52 to 77 points a ring
period in the window runs and 38 at the 6.6 GHz of cal16 at ss. The fmax run keeps a 1 ps cap,
because in a sign-off run its deck stopped on a too-small time step with 4 ps and with 2 ps at
tt and ff (9.2 GHz at ff). The table's 4 ps column for fmax is from ss only. The same decks were run
with a 1 ps cap at ss 105 C (schematic, decks from build/runs/divider_cpu/after, 1 ps runs in
build/runs/divider_cpu/step1p).

| figure | 1 ps | 4 ps |
|---|---|---|
| ratios and window rule, N = 13, 16, 19 | no errors | no errors |
| cal16 freezes (gated edges, q) | 37 and 4, 60 and 11 | 37 and 4, 60 and 11 |
| fmax counts, every ratio | N, 2N | N, 2N |
| dout after the clock rise in fmax (ps) | 27.76 | 27.91 |
| window margin at N = 19 (ps) | 24.73 | 24.61 |
| win delay at N = 13 (ps) | 31.37 | 31.87 |
| win delay at N = 19 (ps) | 28.72 | 29.33 |
| power at N = 16 (mW) | 0.018942 | 0.018938 |
| ring period at N = 13 and 19 (ps) | 307.45, 210.07 | 307.79, 210.57 |

Every count is the same. The 4 ps step makes window_margin_ps 0.1 to 0.2 ps smaller and
win_delay_ps 0.5 to 0.6 ps larger, both on the pessimistic side, and slows the bench ring by up
to 0.24 %. The ring is placed from hold runs at the same step, so the window runs sit at their
frequencies to within 0.05 %. The step was compared against 1 ps at ss only.

power_mw is now averaged over exactly one divide cycle (the last 16 ring periods of the N = 16
run). The earlier bench averaged from 0.5 ns after the release to the end of the second window,
which gave 0.01904 mW in the before run against 0.01894 mW now.

### Run time

| bench | runs at ss 105 C | CPU time | run |
|---|---|---|---|
| earlier (1 ps, two windows, a hold run at every N) | 2 fit, 8 or more hold, 7 window, cal16, fmax | about 32 minutes (estimated) | build/runs/divider_cpu/before |
| 4 ps, one window, kit-buffer fmax clock, no junctions | 2 fit, 7 window, cal16, fmax | 346 s | build/runs/divider_cpu/final |
| now (junctions, fmax clock line) | 2 fit, 7 window, cal16, fmax | 311 s | build/runs/div_head_ss |

The earlier bench was stopped after 21 minutes, at the start of its cal16 run, and the estimate
adds the 1 ps runs of the cal16 and fmax decks. Both times were measured with
`/usr/bin/time` around the bench command on this machine, with other jobs running (load average
2 to 5). In that bench the fmax run took about 150 s, the cal16 run 60 s, each window run 15 to
22 s and each fit run 5 s. The present bench's time is the cpu_s figure of the run. The fmax run
alone on the clock line took 154 s at ff 0 C (9.8 GHz).

## Crossings

The testbench was also run once at the four corner crossings of the Corner crossings page. All
figures come from the schematic, with the 4 ps step. These runs predate the junctions and the
fmax clock line, and they were not repeated.

| crossing | corner, vdd, temp, passives | ndiv_errors | window_errors | cal16_ok | fmax_ok | fmax clock (GHz) | window_margin_ps | win_delay_ps | power_mw | CPU (s) | run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 0.665 V, 0 C, 1.2 | 0 | 0 | 1 | 1 | 6.6 | 26.9 | 30.9 | 0.017 | 183 | build/runs/cross_divider_ss_cold |
| ff_hot_low | ff, 0.665 V, 105 C, 0.8 | 0 | 0 | 1 | 1 | 9.2 | 34.7 | 22.5 | 0.020 | 157 | build/runs/cross_divider_ff_hot_low |
| ss_fast_rc | ss, 0.665 V, 105 C, 0.8 | 0 | 0 | 1 | 1 | 6.6 | 27.7 | 28.4 | 0.016 | 182 | build/runs/cross_divider_ss_fast_rc |
| ff_slow_rc | ff, 0.735 V, 0 C, 1.2 | 0 | 0 | 1 | 1 | 9.2 | 36.7 | 21.7 | 0.026 | 172 | build/runs/cross_divider_ff_slow_rc |

Every divider row holds at every crossing. The fmax run keeps the clock of its transistor corner,
which lies above the DCO testbench's fmax plus 10 % at every crossing (5.95, 7.11, 5.58 and
8.35 GHz, from the DCO runs of the same crossings), so divider_speed covers the fastest ring there.
