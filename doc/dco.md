# DCO

The DCO is a five-stage inverter ring on a virtual supply (vring) behind a PMOS header. Stage i
drives the next node, so p1 follows p5 inverted. Every node carries the same 6-bit binary bank of
ideal capacitors behind NMOS switches (the coarse code c[5:0]), whose plates are held near vdd
while their switch is open, and a fixed FinFET gate load. A 7-bit
binary bank of NMOS gate loads on p2 to p5 gives the fine code f[6:0]. Raising either code adds
load and lowers the frequency. At tt and 0 C the schematic tunes from 2.06 to 7.17 GHz, and
4.0 GHz lies at c = 20 with f = 78 (build/runs/dco_settle_tt).

The netlist is spice/dco.sp, built from three leaf cells: dco_header, dco_stage (used five times)
and dco_fine. It contains 140 FinFETs, 60 ideal resistors, 30 ideal capacitors and 50 wire loads.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | the DCO supply, which the bench measures as DCO power |
| en | in | high runs the ring, low turns the header off and stops it within one period |
| c5 .. c0 | in | coarse code, high closes a switch and adds capacitance |
| f6 .. f0 | in | fine code, high adds gate load |
| p1 .. p5 | inout | ring nodes, p1 is the injected node |

The codes and en are meant to come from kit buffers (HB1xp67_ASAP7_75t_R), which is how the bench
drives them. The ring nodes swing from vss to vring, about 0.63 V at tt and 4 GHz, so a load powered
from vdd sees a high level about 70 mV short of the rail.

## Sizes and reasons

| part | size | reason |
|---|---|---|
| ring inverter | 16 + 16 fins, lvt, 20 nm | The other blocks were planned against a 16-fin stage. A 40 nm ring slows 3 % more at ss (below), and injection removes most of the close-in noise that a longer channel would lower. |
| header | 32 fins, 2 + 2 fin inverter on en | Twice a ring PMOS, so vring sits about 70 mV below vdd at 4 GHz. |
| fixed load | 49 + 49 fin NMOS and PMOS gate loads on each node | Sets the top band. A gate load slows with the ss corner as the ring does, so the top band at ss 105 C keeps 0.76 of its tt value against 0.62 with an ideal capacitor. The load was 93 + 93 fins before the junctions, and the 44 + 44 fins taken off pay for the drains on the node and the open switches' drains behind their capacitors (see Junctions). |
| coarse caps | 0.661, 1.198, 2.276, 4.429, 8.73, 17.328 fF per node | While its switch is open, each plate carries a 0.15 fF wire load and its switch's drain junction (about 30 aF a fin) in series with its capacitor, which takes C²/(C + Cp) off the step. The earlier values (0.621 to 15.821 fF) were set from measured steps so that every carry step matches an LSB step, and each value now gives 1.04 times its earlier step with the junction counted. |
| coarse switches | 1, 2, 4, 8, 16, 32 fins | One device a bit, with the same on-resistance times capacitance for every bit. |
| plate holds | two equal resistors a bit, 7.80, 4.67, 2.56, 1.34, 0.687 and 0.338 MOhm times res_scale, one to vdd and one to vring, each behind a 1-fin PMOS gated by the bit | Hold an open switch's plate near vdd with a time constant of about 3.3 ns at tt (see Held coarse plates). The values scale the earlier ones by the plate's capacitance with its wire and junction. |
| fine loads | 1 to 32 fin NMOS gate loads at 38 nm, bits 1 to 6 split in halves on adjacent nodes | The 38 nm length sets Kfine at about 1.4 MHz a code near 4 GHz. Adjacent nodes move in nearly opposite directions, so the halves cancel most of the charge that the ring pushes into the bit line. |
| fine drivers | 1, 1, 1, 2, 4, 8, 16 fin inverters | A local inverter holds each bit line (fb) firmly, so large bits lose no more of their load than small ones, and a code change takes effect within two ring periods. |

No fine load sits on p1, so the p5 to p1 stage that the TDC replica copies does not change with the
fine code. Bit 6 sits on p2 and p3, and bits 0 to 5 on p4 and p5, which leaves 32, 32, 32 and 31
load fins on p2 to p5.

## Junctions

Every FinFET of the DCO carries its source and drain junctions (see FinFET junctions). The
drains on a ring node, the stage's 16 + 16 fins and an injector's 24 or 12, add about 1.5 fF. An
open switch's drain junction sits on its plate in series with the coarse capacitor, which adds
about 1.9 fF more to a node at the top band. With the sizes from before the junctions, fmax at
ss 105 C fell from 4.885 to 3.932 GHz. The re-cut takes 44 + 44 fins off the fixed load and grows
the coarse capacitors by 6 to 10 %, so that every step, with the wire and the junction in series
while the switch is open, is 1.04 times its earlier value. The holds scale with the plates'
larger capacitance.

Each cell gives the value with the junctions and the old sizes / with the re-cut. The runs are
`signoff sim signoff/ringinject.toml dco --corner CORNER` on the schematic, in
build/runs/jx_dco_CORNER (old sizes) and build/runs/jx_dco_t4_CORNER (re-cut). A dash marks a
figure that the run did not reach.

| corner | temp (C) | fmin (GHz) | fmax (GHz) | least overlap (%) | kfine_norm range | hold tau max (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 1.9955 / 2.0565 | 5.4167 / 7.1582 | 54.34 / 50.68 | 0.978 to 1.014 / 0.974 to 1.003 | 3.46 / 3.30 |
| tt | 105 | 1.8420 / 1.9036 | 4.9357 / 6.5457 | 54.28 / 50.33 | 0.968 to 1.014 / 0.974 to 1.035 | 3.41 / 3.28 |
| ss | 0 | 1.3209 / 1.3250 | 4.3087 / 5.5792 | 25.77 / 17.33 | - / 0.972 to 1.010 | - / 4.39 |
| ss | 105 | 1.2248 / 1.2321 | 3.9317 / 5.1131 | 26.54 / 17.68 | - / 0.937 to 1.041 | - / 4.22 |
| ff | 0 | 2.9402 / 3.1491 | 6.5371 / 8.8403 | 74.44 / 72.47 | 0.987 to 1.016 / 0.968 to 1.022 | 2.30 / 2.18 |
| ff | 105 | 2.7075 / 2.9070 | 5.9653 / 8.0861 | 74.01 / 72.05 | 0.980 to 1.019 / 0.979 to 1.019 | 2.27 / 2.17 |

With the old sizes the ss runs stopped in the calibration, because the top band lay below the
target of N = 18 at 0 C and of N = 16 at 105 C.

The range rows bind at ss 105 C, where fmax is 3.4 % above 4.944 GHz (4.8 GHz and 3 % margin),
and at ff 0 C, where fmin is 1.6 % below 3.2 GHz. The overlap binds at ss (17.3 % at 0 C). The
runs with the settled testbench below give the same margins (fmax 5.1184 GHz, fmin 3.1490 GHz).

### Rows with the settled testbench

The table gives every DCO figure of the testbench that reads the settled ring (see Starting the
ring settled), on the re-cut, from `signoff sim signoff/ringinject.toml dco --corner CORNER` on the
schematic in build/runs/dco_settle_tt, dco_final_ss and dco_settle_ff (commit c22cf9b). The lock range runs at
one temperature a corner. CPU is the run's cpu_s.

| corner | temp (C) | fmin (GHz) | fmax (GHz) | least overlap (%) | kfine_norm range | band_drift_ps | hold tau max (ns) | start_drift_ps | lock range (MHz, ratio) | multiphase (MHz) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.0565 | 7.1690 | 50.61 | 0.974 to 1.003 | 6.74 | 3.30 | 4.09 | 41.37, 0.978 | 72.73 | 758 |
| tt | 105 | 1.9036 | 6.5536 | 50.48 | 0.974 to 1.035 | 6.38 | 3.28 | 4.79 | - | - | 496 |
| ss | 0 | 1.3250 | 5.5860 | 17.30 | 0.972 to 1.010 | 13.94 | 4.39 | 4.07 | - | - | 567 |
| ss | 105 | 1.2321 | 5.1184 | 17.55 | 0.937 to 1.041 | 13.65 | 4.22 | 4.41 | 53.22, 0.846 | 78.39 | 821 |
| ff | 0 | 3.1490 | 8.8492 | 72.47 | 0.968 to 1.022 | 2.32 | 2.18 | 3.88 | 37.28, 0.962 | 71.17 | 792 |
| ff | 105 | 2.9070 | 8.0963 | 72.05 | 0.979 to 1.019 | 2.19 | 2.17 | 4.73 | - | - | 532 |

Signoff reads range_low, range_high, band_overlap and fine_gain as met at every corner and both
temperatures, and band_drift as missed everywhere.

### Drift from the plate junctions

A junction's capacitance falls with its reverse bias, so, unlike before, the period depends on
where an open plate sits. A released plate charges from 0 V to about 0.94 vdd with the hold's
time constant and takes its switch's junction from about 34 to 29 aF a fin, and the ring speeds
up while the plate settles. The same band change (58 to 5 at tt 25 C) drifts by -6.60 ps a
reference cycle from 5 to 20 ns with the switches' junctions and by -0.16 ps with them taken out
of the netlist (build/runs/jx_trials/t4/drift_tt and t4nj/drift_tt). From 28 to 42 ns after the
change, which is what the loop sees after the logic's wait, the drift is -0.006 ps at tt 25 C
and -0.088 ps at ss 105 C (build/runs/jx_trials/t4/drift_long.txt).

The drift comes from the slope of the junction, about -6 aF/V a fin near the settled plate. The
change from 58 to 5 opens 58 switch fins a stage, and from 5 to 20 ns its plates still rise by
about 0.5 V times (e^(-5 ns/tau) - e^(-20 ns/tau)), 0.11 V at tt and 0.15 V at ss 105 C. At tt
that takes about 30 aF off each node and 0.2 % off the period. To meet 0.1 ps at ss 105 C, an open plate must lie within about 1 mV of its final
mean 5 ns after the change, against about 0.15 V with the hold as built. A cold start drifts in
the same way (start_drift_ps, see Starting the ring settled).

### Attempts on the junction drift

Three changes of the hold were tried on the netlist (schematic netlist edited by
build/runs/dco_trials/patch.py, patch2.py and patch3.py), each on the change 58 to 5 at ss 105 C,
the worst change of the worst corner, with the bench's own drift deck
(build/runs/dco_trials/drift.py).

| attempt | change | drift 58 to 5 (ps) | period at 20 ns (ps) | run |
|---|---|---|---|---|
| as built | two halves, to vdd and to vring | -13.65 | 245.06 | build/runs/dco_settle_ss |
| a1 | precharge: a 1-fin PMOS across each hold resistor, its gate the inverted bit through 10 MOhm and 0.1 fF, so both halves conduct strongly for about 1 ns after the switch opens | -5.84 | 249.48 | build/runs/dco_trials/a1 |
| a2 | one hold of R/2 to vdd alone, with a precharge path of R/32 through 1 to 8 fin PMOS gated as in a1 | +16.15 | 252.70 | build/runs/dco_trials/a2 |
| a3 | halves to vdd and to vss, which put the plate at vdd/2, each with a precharge path of R/16 | +36.55 | 260.62 | build/runs/dco_trials/a3 |

None meets the row. An open plate swings about 0.3 V above vdd, so a PMOS whose drain sits on
the plate, or behind a resistor small enough to charge it fast, conducts at the top of every swing
once its gate is at vdd. In a1 and a2 that clamp pulls the plate's mean below the hold's target,
slows every band with open plates by 1.8 and 3.1 %, and changes while the precharge gate settles,
which leaves a drift of either sign. At vdd/2 (a3) the swing comes within about 50 mV of both
rails and the ring runs 6.4 % slower. Each change would also move fmax and every other figure of
the DCO, so the hold as built is kept. A precharge that can meet the row must bring the plate
to the slow hold's own target within about 1 mV, through devices that stay off with the plate
at vdd + 0.3 V.

## Held coarse plates

While its switch is open, a plate (m0 to m5 in dco_stage) is joined to the ring node only through
its capacitor and follows the node with 0.79 (bit 0) to 0.94 (bit 5) of its swing. Each plate is
therefore held near vdd, where it swings from about 0.35 to 1.05 V and never takes its switch's
drain below ground. The hold of a bit is two equal resistors, one to vdd and one to vring, each in
series with a 1-fin PMOS whose gate is the bit. A closed switch turns both PMOS off, so it draws
no current through the hold. An open one passes (vdd - vring) / 4R from vdd to vring through the
two halves, at most about 0.1 uA a plate (bit 5), which the ring would otherwise draw through the
header.

The resistors scale as 1/C, so that every bit settles with the same time constant. Both the
resistors and the capacitors follow the passive scales, which moves the time constant by 0.64 to
1.44 times its tt value over the corners. The bench measures it on the plate of stage 1 after each
band change that opens the bit, from a line through the log of what is left of the plate's way
while 30 % to 3 % are left (the start is left out, because there the switch conducts on the
negative swings and charges the plate faster).

| corner | temp (C) | bit 0 (ns) | bit 1 | bit 2 | bit 3 | bit 4 | bit 5 | run |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.24 | 3.30 | 3.25 | 3.25 | 3.26 | 3.20 | build/runs/dco_after_tt |
| tt | 105 | 3.23 | 3.28 | 3.24 | 3.25 | 3.27 | 3.21 | build/runs/dco_after_tt |
| ss | 0 | 3.93 | 4.41 | 3.99 | 4.41 | 4.42 | 4.24 | build/runs/dco_after_ss |
| ss | 105 | 4.17 | 4.34 | 4.23 | 4.28 | 4.34 | 4.33 | build/runs/dco_after_ss |
| ff | 0 | 2.14 | 2.16 | 2.15 | 2.13 | 2.14 | 2.09 | build/runs/dco_after_ff |
| ff | 105 | 2.13 | 2.14 | 2.13 | 2.12 | 2.12 | 2.08 | build/runs/dco_after_ff |

Every time constant lies within 2 to 5 ns. The logic waits 7 reference cycles (28 ns) after a
band change, at least 6.3 time constants at every corner.

### Why half of the hold goes to vring

A switch that opens leaves its plate at 0 V, and the plate has to charge by about 0.7 V. The
charge returns through the ring node, and about half of it leaves the node through the stage's
PMOS into vring, which the header then does not supply. Drawn from vdd alone, this current speeds
the ring until the plate has settled. With both resistors to vdd the period drifted by 3.68 ps a
reference cycle at tt 25 C between 5 and 20 ns after a band change, and by 10.5 ps at ss 105 C
(band 32 to 31), ten times the drift of the floating plates that it replaced. With both to vring
the same change drifted by -3.25 ps at tt and -7.6 ps at ss. The period does not depend on where
a settled plate sits: with the holds tied to an ideal source at 0.5, 0.7 or 0.85 V the settled
period at band 31 differs by 1.4 fs. These trial runs are in build/runs/dco_hold_trials
(schematic). Equal halves cancel most of the drift, but the ratio that cancels it moves with the
corner and the temperature, so the rest is left (below).

### Drift after a band change

The bench changes the band four times at fine code 64: 6 to 5 (the last step of the band search
into band 5), 58 to 5 (every open plate of band 5 released at once), and the carry 31 to 32 and
back. Each run spends 3 ns in the first band, changes the codes through the kit buffers, and runs
on to 24 ns with a 2 ps step cap. The period at 5 ns and at 20 ns after the change is the slope of
a line through the p1 rises in a 2 ns window, and band_drift_ps is 16 times their difference, the
largest over the four changes, taken on its absolute value (row band_drift, at most 0.1 ps). A
positive drift is a period that still rises.

| corner | temp (C) | 6 to 5 (ps) | 58 to 5 | 31 to 32 | 32 to 31 | band_drift_ps | floating plates | run |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | -0.042 | -0.268 | -0.286 | -0.149 | 0.286 | 0.32 | build/runs/dco_after_tt |
| tt | 105 | -0.016 | -0.026 | -0.062 | +0.073 | 0.073 | 0.43 | build/runs/dco_after_tt |
| ss | 0 | -0.040 | -0.018 | -0.202 | +0.173 | 0.202 | 0.65 | build/runs/dco_after_ss |
| ss | 105 | +0.045 | +0.626 | +0.578 | +0.850 | 0.850 | 1.08 | build/runs/dco_after_ss |
| ff | 0 | -0.019 | -0.179 | -0.145 | -0.111 | 0.179 | 0.15 | build/runs/dco_after_ff |
| ff | 105 | -0.017 | -0.114 | -0.091 | -0.056 | 0.114 | 0.14 | build/runs/dco_after_ff |

The hold lowers the drift at every corner but ff 0 C, where it rises from 0.15 to 0.18 ps, and it
changes the sign at the cold and fast corners, where the vring half now wins. At ss 0 C the carry
drifts -0.20 ps one way and +0.17 ps the other, so no share of vdd meets 0.1 ps there either. The
floating plates were measured with the bench's drift runs on the netlist of commit e7565a4
(build/runs/dco_drift_before_CORNER_TEMP, made by build/runs/dco_hold_trials/drift_old.py). The
row is not met: the time constant of 2 to 5 ns leaves e^-1 to e^-2.5 of the charging current at
5 ns. Faster holds with the same split meet it (0.018 ps at ss 105 C with an eighth of the
resistance, 0.27 to 0.70 ns), but their static current from vdd into vring speeds every band
with open plates and puts b at the set-point over its row at N = 13 (record of design failures,
"Faster holds"), so the hold above is kept.
Extrapolated with the measured time constant, the drift from 28 to 43 ns after a change is below
0.01 ps at every corner, which is what the loop sees after the logic's wait (an estimate, not a
run).

### Starting the ring settled

Every bench starts its transients from initial conditions. The cell starts every plate at vdd,
and spice/dco.sp starts each plate of the ring in step with the ring's usual start (p2 and p4
high): at vdd (1 + k/2) on an output that starts high and vdd (1 - k/2) on one that starts low,
with k the plate's share of its output's swing. A bench's own initial conditions override both.
With the junctions such a start is not yet the settled ring. Its period still moves by about
0.25 ps a period and settles with the hold's time constant, so you must let a ring run for five
time constants (up to 25 ns) before you time anything on it to better than about 0.1 %.

The testbench reads the settled ring wherever a row or a schedule depends on it:

| runs | start |
|---|---|
| probes (fmin, fmax) | cold, run for 25 ns (PROBE_SETTLE, five of the 5 ns that the holds are sized for at most), the last three periods read |
| band changes | 3 ns in the first band, the period read 5 and 20 ns after the change |
| lock range | the ring's state after a free run of 1.6 ns and a settling run that ends five times hold_tau_max_ns after the cold start (19.5 ns at ss 105 C) |
| carry-pair sweep, calibration | cold, about five predicted periods, the last three read |

The sweep and the calibration stay short, because they make about 100 runs. Their error is what
start_drift_ps shows: the period that a sweep window reads in the first 4.84 predicted periods of
each probe, less the probe's settled period, as the drift of 16 periods (the larger of the two
probes). It is 3.9 to 4.8 ps a reference cycle at band 0, where every plate is open (0.14 to
0.24 % of the period), and below 0.1 ps at band 63, where every switch is closed (see Rows with
the settled testbench). The overlap and kfine_norm come from differences between runs that start
alike, so they move far less than that.

Before the lock range settled for five time constants, its fast sweep started out of lock at
ss 105 C and tt 0 C (first lag -0.97 and -0.23 ps against the planned 4.4 and 3.0 ps), and the
testbench stopped with every figure printed but no row counted. Settled, the first lag is 0.66 to
1.27 ps and held at every corner (see Injection lock range). It still lies 1.4 to 3.6 ps below the
plan, as it did before the junctions, so the fast edge is read from the first cycle.

### DCO rows before and after the hold

Each cell gives the value before / after the hold. Before is the bench of commit e7565a4 on its own netlist (runs
build/runs/dco_before_CORNER), after is the bench and netlist of this change (build/runs/dco_after_CORNER),
both from `signoff sim signoff/ringinject.toml dco --corner CORNER` on the schematic. CPU is the bench's cpu_s.

| corner | temp (C) | fmin (GHz) | fmax (GHz) | least overlap (%) | kfine_norm | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 2.0610 / 2.0610 | 6.5788 / 6.5930 | 52.75 / 52.80 | 1.032 / 0.978 | 250 / 684 |
| tt | 105 | 1.9022 / 1.9022 | 5.9748 / 5.9880 | 52.64 / 52.58 | 1.047 / 1.037 | 68 / 498 |
| ss | 0 | 1.3605 / 1.3605 | 5.3653 / 5.3753 | 22.51 / 22.27 | 1.026 / 0.930 | 63 / 488 |
| ss | 105 | 1.2614 / 1.2614 | 4.8742 / 4.8846 | 22.85 / 22.53 | 0.945 / 1.056 | 177 / 651 |
| ff | 0 | 3.0444 / 3.0443 | 7.7201 / 7.7367 | 73.29 / 73.23 | 0.974 / 0.972 | 273 / 971 |
| ff | 105 | 2.8029 / 2.8029 | 7.0289 / 7.0458 | 72.86 / 72.69 | 1.036 / 0.967 | 73 / 573 |

Every DCO row stays met. The top band gains about 0.2 % at every corner, because a held plate
keeps its switch off through the whole swing where a floating one sat near ground. The carry
steps keep their size: the period step from band 31 to 32 at fine 0 is 5.254 ps against 5.238 at
tt 0 C and 9.507 against 9.495 ps at ss 105 C (tuning.csv of the runs above). kfine_norm moves by up
to 0.11 because the calibrated bands and codes move with the settled ring. The lock range at
ss 105 C reads 120.9 MHz (ratio 2.0) against 67.6 MHz before: its slow sweep counted as held a
cycle whose edge moved by 125 ps, just under the half-period slip test. The lock range is not a
row, and that sweep was not looked into further.

## Tuning figures

The figures below come from the schematic, each from one run of benches/dco.py at its corner and
temperature, with the run folder build/runs/dco_CORNER_TEMP (for example build/runs/dco_ss_105).
Each folder holds the bench output (bench.out) and the tuning table (tuning.csv). These runs swept
every band with a 1 ps step, which is the bench's `--all-bands` sweep at a finer step, and took the
Kfine, fine span, power and code columns from detail runs that the bench no longer makes. The bench
as it runs now gives fmin, fmax and the least overlap within 0.4 % of the table (see Running the
bench).

| corner | temp (C) | fmin (GHz) | fmax (GHz) | least overlap (%) | Kfine (MHz/code) | fine span (coarse steps) | power at 4 GHz (mW) | codes for 4.0 GHz (c, f) |
|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.018 | 6.486 | 52.4 | 1.40 | 2.06 | 0.203 | 18, 39 |
| tt | 0 | 2.067 | 6.666 | 52.5 | 1.37 | 2.06 | 0.208 | 19, 53 |
| tt | 105 | 1.908 | 6.051 | 52.5 | 1.47 | 2.01 | 0.194 | 15, 46 |
| ss | 0 | 1.364 | 5.431 | 22.4 | 1.42 | 1.27 | 0.137 | 7, 102 |
| ss | 105 | 1.264 | 4.933 | 22.8 | 1.52 | 1.34 | 0.127 | 5, 44 |
| ff | 0 | 3.056 | 7.829 | 73.2 | 1.43 | 3.56 | 0.309 | 39, 73 |
| ff | 105 | 2.813 | 7.123 | 72.8 | 1.51 | 3.48 | 0.289 | 32, 78 |

The range rows bind at ff 0 C (fmin 3.056 GHz against 3.2 GHz) and ss 105 C (fmax 4.933 GHz against
4.8 GHz). The table predates the four 12-fin drains that the multiphase injectors put on p2 to p5.
With them the bench gives fmax 4.874 GHz at ss 105 C and fmin 3.044 GHz at ff 0 C
(build/runs/multi_dco_ss_105 and multi_dco_ff_0, schematic), against 4.921 and 3.053 GHz from the
same probes without them. Overlap binds at ss, where the coarse capacitors grow by cap_scale while
the gate loads shrink. Overlap is the part of the lower band's fine span that the band above it also
reaches, as a share of that span, and the table gives the least value over all 63 pairs.

The fine steps were checked at every carry (codes 0 to 4, 7/8, 15/16, 31 to 33, 63 to 65, 95/96
and 126/127). Every step lies within 99 to 105 % of the mean step at tt 25 C (band 18), ss 0 C
(band 7) and ff 0 C (band 39), so the fine code is monotonic. The coarse steps lie within 0.94 to
1.04 of their neighbours at every corner (from tuning.csv). These runs are
build/runs/dco_explore/finednl.py with output in build/runs/dco_explore/fd_fin_*.txt.

With the ring at tt and 4 GHz (build/runs/dco_explore/checks.py, chk_tt_25), the ring stops within
0.11 ns of en falling and restarts on its own with a steady period from the first edge after en
rises. The ring nodes have a duty cycle of 48.1 to 48.5 % at vdd/2, and a change of f6 reaches
its new period within two ring periods of the source edge. A carry of the fine code from 63 to 64 advances the edge
train once by about 2 ps because the kit buffers switch the bits at slightly different times. An
ordinary one-code step moves it by 0.2 ps (build/runs/dco_explore/glitch.py, gl_tt_25fin).

![tuning curves at tt](img/dco_tuning_tt.png)

The picture was made with `.venv/bin/python benches/dco.py --corner tt --run-dir
build/runs/dco_tt_25 --plot`.

## Ring runs before sizing

These runs were made before the banks were sized, on a bare ring of 16-fin lvt inverters with an
ideal capacitor of 20, 40 or 80 fF times cap_scale on each node (schematic,
build/runs/dco_explore/ring_corners.py, logs in build/runs/dco_explore/rc_CORNER_TEMP).

| corner | vdd (V) | cap_scale | temp (C) | 20 fF (GHz) | 40 fF (GHz) | 80 fF (GHz) |
|---|---|---|---|---|---|---|
| tt | 0.70 | 1.0 | 0 | 4.711 | 2.495 | 1.286 |
| tt | 0.70 | 1.0 | 25 | 4.604 | 2.439 | 1.257 |
| tt | 0.70 | 1.0 | 105 | 4.363 | 2.314 | 1.193 |
| ss | 0.665 | 1.2 | 0 | 2.955 | 1.542 | 0.789 |
| ss | 0.665 | 1.2 | 25 | 2.887 | 1.508 | 0.771 |
| ss | 0.665 | 1.2 | 105 | 2.748 | 1.436 | 0.735 |
| ff | 0.735 | 0.8 | 0 | 7.583 | 4.115 | 2.149 |
| ff | 0.735 | 0.8 | 25 | 7.410 | 4.023 | 2.101 |
| ff | 0.735 | 0.8 | 105 | 7.000 | 3.803 | 1.987 |

A capacitor-loaded ring at ss 105 C runs at 0.58 to 0.60 of its tt value and at ff 0 C at 1.65
to 1.71 times it. Hot is slower at every corner. With a load of transistors alone (10 fF unscaled,
build/runs/dco_explore/ring_length.txt) the ss 105 C ratio is 0.712 at 20 nm, 0.690 at 40 nm and
0.705 with the header. A model of the DCO with a fixed load of 8 fF ideal per node keeps 0.623 of
its top band at ss 105 C, and one with 80 + 80 fin gate loads keeps 0.758
(build/runs/dco_explore/fixed_load.txt). The top band is therefore set by gate loads, and the low
end by the capacitors, which gives 3.06 GHz at ff 0 C from 2.02 GHz at tt.

## Fine gain after calibration

The sequencer trims the integral gain of the FTL from two counts of the ring, so that the loop
gain holds at every band and corner. The bench repeats that calibration on its own measured
frequencies for every divide ratio from 13 to 19, with the same arithmetic as the logic:

| step | computation |
|---|---|
| count | whole DCO cycles in a window of W reference cycles, floor(f W Tref) |
| band search | binary search of c at fine code 64 on 16-cycle counts against the FLL target 16 N (1 - FLL_SLOW 2^-16), FLL_SLOW = 74; a bit is kept while the count is at or above the target, then the neighbour on the far side is counted and the nearer band kept (the searched one on a tie) |
| gain counts | D = C(16) - C(112) in windows of W = 96, so D = Kfine Tref 9216 |
| trim | m = round(K N 2^s / (16 D)) in 16 to 31 at the smallest shift s, K = GAIN_TARGET / 256 = 1260 / 256 |
| calibrated code | the fine code where the ring runs at N fref / (1 + A* fref), A* = 4.5 ps, with the period interpolated between codes 16 and 112 |
| local gain | Kfine_local from the codes 4 below to 4 above the calibrated code |
| result | kfine_norm = Kfine_local Tref 9216 m 2^-s 16 / (N K) |

A value of 1 means that the loop sees the gain that GAIN_TARGET was set for. What remains is the
count quantisation (one count of D is 1.3 to 2.9 %), the rounding of the mantissa (up to 3 %) and
the difference between the local slope and the secant from code 16 to 112. The bench prints the
value furthest from 1 as kfine_norm (row fine_gain, 0.8 to 1.2), with kfine_norm_min and
kfine_norm_max, and writes the calibration of every N to calibration.csv in its run folder.

| corner | temp (C) | kfine_norm | least | greatest | D at N = 13 and 19 | run |
|---|---|---|---|---|---|---|
| tt | 0 | 1.038 | 0.973 | 1.038 | 34, 71 | dco bench, sign-off run of a clean clone (commit 85575de) |
| tt | 105 | 1.040 | 0.970 | 1.040 | 36, 78 | dco bench, sign-off run of a clean clone (commit 85575de) |
| ss | 0 | 0.974 | 0.974 | 1.019 | 35, 72 | dco bench, sign-off run of a clean clone (commit 85575de) |
| ss | 105 | 1.051 | 0.991 | 1.051 | 38, 79 | dco bench, sign-off run of a clean clone (commit 85575de) |
| ff | 0 | 1.039 | 0.974 | 1.039 | 35, 74 | dco bench, sign-off run of a clean clone (commit 85575de) |
| ff | 105 | 0.966 | 0.966 | 1.027 | 36, 77 | dco bench, sign-off run of a clean clone (commit 85575de) |

GAIN_TARGET was 1260 in these runs, with KI carrying N. All figures come from the schematic.

## Injection lock range

The pulse on p1 can only pull the falling edge earlier. Each reference cycle a ring of
free-running period T0 loses the lag l = N T0 - Tref against the reference, and in lock the pulse
gives it back, so the ring is held only while 0 < l <= Dtau1, the largest advance of one pulse.
The injection-locking reference gives, in its section on progressive multiphase injection, the lock
range of a ring injected on one node as dw = -(dtau1 / Tinj) w0, where dtau1 < 0 is the change of
that stage's delay. Here Tinj = Tref and dtau1 = -Dtau1, so the free-running frequency may lie up
to Dtau1 f0 / Tref below N fref and never above it. The bench prints this as
lock_range_theory_mhz.

The bench measures the span at N = 16 on the ring, pulse_gen and inj_nmos of the injection bench,
with the ring at the codes for 4.0 GHz from the calibration. It first finds Dtau1 with the
injection bench's own search and prints it as dtau1_ps. It then runs two transients under a
reference whose frequency ramps, so that the lag changes by about the same amount each cycle:

| sweep | lag at the first and last cycle | cycles | first pulse |
|---|---|---|---|
| slow | 0.95 and 1.6 Dtau1 | 6 | where one pulse of the scan gives back the first lag |
| fast | 0.07 and -0.07 Dtau1 | 4 | at e = 5 ps |

The reference is a sine squared by tanh and fed through a kit BUFx4, which gives edges of about
14 ps and no breakpoints. For every cycle the bench reads e from p5, as the loop does, the lag
from the pulse spacing and the ring's own free period between pulses, and the advance that the
pulse gave back, A = e(k) + l(k) - e(k+1). A cycle is held when neither e nor the edge moved by
half a period and the pulse gave back at least 75 % of the lag in the lag's direction. The slow
edge is the largest advance of a held cycle, which the error passes on its way out of lock however
fast the sweep. The fast edge is the smallest lag of a held cycle. Each sweep must start held and
end out of lock, or the bench fails. lock_range_mhz is the span of free-running frequency between
the two edges at 250 MHz, N / (Tref + l_fast) - N / (Tref + l_slow).

| corner | temp (C) | dtau1_ps | slow edge (ps) | fast edge (ps) | lock_range_mhz | theory (MHz) | ratio | run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 40.97 | 40.72 | 0.20 | 40.11 | 40.99 | 0.979 | build/runs/multi_dco_tt_0 |
| ss | 105 | 57.91 | 69.40 | 0.53 | 67.68 | 57.89 | 1.169 | build/runs/multi_dco_ss_105 |
| ff | 0 | 38.88 | 37.97 | 0.90 | 36.72 | 38.93 | 0.943 | build/runs/multi_dco_ff_0 |

The figures come from the schematic, with the ring carrying the idle drains of the multiphase
injectors. Before those were added the spans were 40.33, 68.04 and 37.62 MHz
(build/runs/dco_bench_tt_0, dco_bench_ss_105 and dco_bench_ff_0).

Both figures describe a one-sided range. In every fast sweep the ring is held while the lag is
positive and lost at the first negative lag (-1.6 to -2.1 ps), because a pull-down gives back an
advance but never a delay. The measured span therefore runs from just above zero lag to the
largest advance, as the reference's formula says. The fast edge reads up to one sweep step (about
2 ps) above zero, so the measured span can be up to 5 % short. At tt and ff the slow edge matches
Dtau1 within 2 %, so a ring held by a pulse every cycle gains no more than what one pulse into the
free ring gives back. At ss 105 C the advance rises steeply just below the point where it drops to
a delay. Single pulses gave 58.4 ps at e = 74.9 ps, 68.3 ps at 77.4 ps and 89.8 ps at 78.6 ps,
and -56 ps at 80 ps (runs in build/runs/dco_lock_ss105). The injection bench's search stops at
74.9 ps, while the held sweep reached 69.7 ps, so the measured range is 17 % wider than the
theory. Above a slope of 2 the error does not settle on one value and alternates from cycle to
cycle, so the top of that range is held without a steady phase.

With the junctions the testbench starts these runs from a ring that has settled for five hold time
constants (see Starting the ring settled). The figures below come from the runs in the table of
Rows with the settled testbench.

| corner | temp (C) | dtau1_ps | first lag of the fast sweep (ps) | lock_range_mhz | theory (MHz) | ratio | dtau_multi_ps | lock_range_multi_mhz |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 42.24 | 0.66 | 41.37 | 42.30 | 0.978 | 78.84 | 72.73 |
| ss | 105 | 62.81 | 0.84 | 53.22 | 62.91 | 0.846 | 81.67 | 78.39 |
| ff | 0 | 38.70 | 1.27 | 37.28 | 38.75 | 0.962 | 77.34 | 71.17 |

### Multiphase injection

With every ring node pulsed (the injection page, Multiphase injection), the reference predicts
five times the single-node range, because each of the five stages can then shorten its own delay.
With `--multi` (`make multiphase CORNER=ss`) the bench measures the same span in that mode, after
the single-node range. CI's runs leave it out, because no row reads it. The bench searches the largest advance of one burst,
dtau_multi_ps, from 5 ps above the e of the single-node Dtau1 down in 10 ps steps with one
refinement, and runs a slow sweep from 0.6 to 1.6 dtau_multi_ps over 8 cycles (1.2 over 6 cycles
before the plates were held, when the ring at ff 0 C stayed in lock to the sweep's end). The fast edge is
taken from the single-node sweep, because every injector pulls down in both modes, so neither
mode holds a negative lag. lock_range_multi_theory_mhz is five times lock_range_theory_mhz.

| corner | temp (C) | dtau_multi_ps | slow edge (ps) | lock_range_multi_mhz | theory (MHz) | ratio | against one node | run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 123.4 | 92.37 | 90.09 | 204.9 | 0.440 | 2.25 | build/runs/multi_dco_tt_0 |
| ss | 105 | 115.2 | 74.91 | 73.01 | 289.4 | 0.252 | 1.08 | build/runs/multi_dco_ss_105 |
| ff | 0 | 81.0 | 88.22 | 85.42 | 194.6 | 0.439 | 2.33 | build/runs/multi_dco_ff_0 |

All come from the schematic. The range grows about 2.3 times at tt and ff, not five times. The
reference's model has each injection shorten its stage's delay by the same small amount. Here
the first pulse already moves its edge by up to 40 ps, so the later pulses, which are timed for
the free ring, meet nodes that have fallen early and add less. The largest advance of one burst
rises steeply just below the point where the burst drops to a delay (80.4 ps at e = 69.5 ps and
123.4 ps at 74.5 ps at tt), so dtau_multi_ps depends on where the search lands, and the held
slow edge lies below it. The sweep steps the lag by about 15 ps a cycle, so the slow edge is read
only to about 10 %. A second run at tt, whose sweep stopped on a too-small time step and ran again
at a 3.2 ps cap, held up to 82.1 ps and gave 80.2 MHz (build/runs/multi_dco_tt_0_cpu). At ss 105 C the single-node range already reaches into that steep part,
so the multiphase range adds only 8 %.

The lock range adds about 170 to 250 s of CPU, and multiphase injection about 60 s more (95 s at
ff, where the runs stop on too-small steps and run again). It therefore runs at one temperature a
corner, the one of 0 and 105 C nearest the corner's own (tt and ff at 0 C, ss at 105 C). The
other runs print no lock range figures.

## Running the bench

Run the bench from the project folder, one corner at a time.

    .venv/bin/python benches/dco.py --corner ss --temp 105 --run-dir build/runs/dco_ss_105

The bench probes the top band (c = 0, f = 0) and the bottom band (c = 63, f = 127) for 25 ns
each, which give fmax and fmin and size the other runs. It then runs the 20 bands of the carry
pairs (below) at fine 0 and 127, each transient about five predicted periods long and measured
over its last three. Next it calibrates every divide ratio (about 45 short runs), then runs four
band changes of 24 ns each, and last it settles the ring at the codes for 4.0 GHz for five hold
time constants and measures the lock range.
It fails if any run fails or does not oscillate, if a calibrated code falls outside the fine
range, or if a sweep does not cross its edge of lock.

Add `--all-bands` to sweep every band at both fine ends (128 runs) in place of the carry pairs.
Add `--plot` to write doc/img/dco_tuning_tt.png, together with `--all-bands` so that the curves
hold every band. The module constant CELLS lists the leaf cells that the bench needs.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency over all codes, from the probes |
| overlap_pct | least overlap of adjacent bands |
| kfine_norm, kfine_norm_min, kfine_norm_max | normalised fine gain after the trim, the value furthest from 1, the least and the greatest over N = 13 to 19 |
| kfine_mhz | local fine gain at the calibrated code for N = 16 |
| power_4g_mw | mean supply power of the two local runs for N = 16 |
| band_4g, fine_4g | band for N = 16 and the fine code for 4.0 GHz in it |
| fine_span_steps | fine span (codes 16 to 112, scaled to 127 codes) over the coarse step at fine 64 |
| dtau1_ps | largest advance of one pulse, from the injection bench's search |
| lock_range_mhz, lock_range_theory_mhz, lock_range_ratio | measured span of free-running frequency at N = 16, the reference's formula, and their ratio |
| dtau_multi_ps | largest advance of one burst of multiphase injection |
| lock_range_multi_mhz, lock_range_multi_theory_mhz, lock_range_multi_ratio | the span with multiphase injection, five times the single-node formula, and their ratio |
| lock_range_multi_gain | lock_range_multi_mhz over lock_range_mhz |
| band_drift_ps | largest drift of 16 ring periods from 5 to 20 ns after a band change, absolute value |
| hold_tau_max_ns | longest hold time constant over the six bits |
| start_drift_ps | drift of 16 periods from a cold start into the sweep's window, against the settled period, the larger of the two probes |

The run folder also receives tuning.csv with the frequencies of every band that was run and the
overlap of every pair of which both bands were run, and calibration.csv.

### Swept bands

A step of the coarse code from c to c + 1 clears the trailing ones of c and sets the bit above
them. The coarse step, and with it the overlap of the pair, therefore depends on which bits flip
(the carry class, 0 to 5 trailing ones) and on the frequency of the band. Every bit is one switch
with its own capacitor, so within a class the same capacitors switch at every pair, and the
overlap changes slowly and smoothly with the band frequency. The least overlap of a class is then
found at its lowest or highest pair, and the bench runs exactly these 11 of the 63 pairs.

| trailing ones of c | pairs (c, c + 1) that are run | pairs in the class |
|---|---|---|
| 0 | 0/1, 62/63 | 32 |
| 1 | 1/2, 61/62 | 16 |
| 2 | 3/4, 59/60 | 8 |
| 3 | 7/8, 55/56 | 4 |
| 4 | 15/16, 47/48 | 2 |
| 5 | 31/32 | 1 |

The subset was checked against a full sweep at ss 105 C (`--all-bands`, 4 ps sweep step, run
folder build/runs/dco_cpu/all_bands, schematic). Both find the least overlap of 22.76 % at the
pair 15/16. Within every class but one, the least overlap of the full sweep lies at an end of the
class. In the class with two trailing ones, the pair 35/36 (26.23 %) lies 0.03 points below the
end pair 59/60 (26.26 %) and 3.5 points above the least overlap of all pairs. Run `--all-bands` at
a corner to record the full curves when the coarse bank changes.

### Step caps and run time

| runs | step cap | effect at ss 105 C |
|---|---|---|
| probes (fmin, fmax) | 4 ps, and at most a fiftieth of the period | periods 0.014 to 0.25 % longer than at 1 ps |
| carry-pair sweep | a fiftieth of the predicted period | frequencies 0.1 to 0.3 % below a 4 ps sweep, least overlap 22.99 against 22.76 % at the same pair, other pairs up to 1 point higher |
| calibration | 4 ps | local gain 1.5 % above a run of 10.5 periods at a 1 ps cap (band 5, codes 40 and 48), the span from code 16 to 112 within 0.1 % |
| band drift | 2 ps | at tt 0 C each change's drift within 0.007 ps of a 1 ps cap (6.7414 against 6.7407 ps at 58 to 5); 4 ps moved 32 to 31 by 0.057 ps |
| lock range | the injection bench's caps, 4 ps for the sweeps | a sweep that stops on a too-small step runs at 2 ps, and the next sweep then starts at that cap |

The comparison runs are build/runs/dco_accuracy_ss (calibration caps), build/runs/dco_step_ss105
(sweep cap), build/runs/dco_gain_ss105 (sweep at 4 ps) and build/runs/drift_step_tt0_2p and
drift_step_tt0_4p (drift caps, against the 1 ps drift runs of the clean-clone run of 400e544), all
from the schematic.

The CPU time below was measured with `/usr/bin/time` around the bench command, with two bench runs
and other jobs sharing the 8-core machine.

| corner | temp (C) | lock range | CPU (s) |
|---|---|---|---|
| tt | 0 | yes | 377 |
| tt | 105 | no | 139 |
| ss | 0 | no | 107 |
| ss | 105 | yes | 229 |
| ff | 0 | yes | 370 |
| ff | 105 | no | 118 |

With multiphase injection the runs at the lock-range temperatures took 216, 201 and 331 s at tt,
ss and ff (cpu_s of build/runs/multi_dco_tt_0, multi_dco_ss_105 and multi_dco_ff_0, with a loop
run beside them). The multiphase part took about 60 s of it at tt and ss and 95 s at ff. The same
run at tt took 141 s before (build/runs/multi_dco_before_tt) and 299 s in a second run after
(build/runs/multi_dco_tt_0_cpu), where two multiphase runs stopped on too-small time steps and
ran again, which took the multiphase part to 142 s.

These figures predate the junctions, the drift runs and the settled start. The runs of the table
in Rows with the settled testbench took 496 to 821 s each, the ones at the lock-range temperatures the
most.

The bench loads the ring nodes with stand-ins for the blocks on them: a 24-fin NMOS drain with its
gate low on p1, 12-fin slvt drains with their gates low on p2 to p5 for the multiphase injectors, a
2 + 2 fin inverter on p2 and 4 + 4 fin inverters on p3 to p5, each on its own supply. The kit
buffers run on a supply of their own too.

Every transient starts from an initial condition (uic) with one ring node out of step, and with
the plates of the coarse bank where spice/dco.sp starts them. An
operating point of a deck with the kit buffers falls back on gmin stepping, and the gate loads of
this DCO then leave internal nodes that are singular in DC. A bench that includes the DCO should
therefore start the ring the same way.

## Limits

The coarse capacitors are sized against a wire load of 0.15 fF on each switch node. That load
weakens the bits that share it unevenly, so the values hold only for the wire load they were
sized with. With the wire loads doubled (cwire = 0.3 fF) the bank loses about one LSB at the
c = 31 to 32 carry, and the least overlap at ss falls to -48 % (a gap). The top band at ss 105 C
also drops to 4.56 GHz because every open switch node adds its wire load to the ring
(build/runs/dco_wire_ss_0 and dco_wire_ss_105, made by build/runs/dco_explore/wireload.py). A
layout must resize the coarse capacitors from the extracted switch-node load, or build the bank
from unit cells.

### Top band and the divider

With the junction re-cut the top band runs at 8.85 GHz at ff 0 C (7.74 GHz before), 7.17 GHz at
tt 0 C and 5.59 GHz at ss 0 C. During the band search (and the gain counts and the FLL) the
divider divides p4 by 16 (cal16), and the logic counts its output and reads q[3:0], so only the
transistor divider runs at the ring's own frequency. The search starts at band 32 and counts a
faster band only while the band it holds lies below the target, so at ff it counts nothing faster
than band 16 (about 6.2 GHz at fine 64), and it reaches band 0 only at ss, where that band runs at
5.1 to 5.6 GHz. The divider still sees every band the ring runs in, one written through the coarse
preset register included, so it must divide at fmax. The divider testbench runs its fmax check
at 7.7, 6.6 and 9.2 GHz (tt, ss, ff), which is 4.0 % above the top band at ff 0 C and 7.4 % at
tt 0 C, short of the 10 % that the row divider_speed names.

## Crossings

The testbench was also run once at the four corner crossings of the Corner crossings page, with
the transistor corner, supply, temperature and passive scales given by its --corner, --vdd, --temp,
--res-scale and --cap-scale options. All figures come from the schematic.

| crossing | corner, vdd, temp, passives | fmin (GHz) | fmax (GHz) | least overlap (%) | kfine_norm | codes for 4.0 GHz (c, f) | CPU (s) | run folder |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 0.665 V, 0 C, 1.2 | 1.363 | 5.410 | 22.6 | 0.974 | 7, 100 | 67 | build/runs/cross_dco_ss_cold |
| ff_hot_low | ff, 0.665 V, 105 C, 0.8 | 2.507 | 6.465 | 69.9 | 1.036 | 25, 47 | 71 | build/runs/cross_dco_ff_hot_low |
| ss_fast_rc | ss, 0.665 V, 105 C, 0.8 | 1.693 | 5.069 | 49.6 | 1.054 | 8, 63 | 130 | build/runs/cross_dco_ss_fast_rc |
| ff_slow_rc | ff, 0.735 V, 0 C, 1.2 | 2.344 | 7.592 | 59.4 | 0.969 | 25, 91 | 144 | build/runs/cross_dco_ff_slow_rc |

Every DCO row holds at every crossing. The range rows still bind at the locked corners, and the
nearest crossing is ss_fast_rc, whose fmax lies 0.27 GHz above 4.8 GHz (0.13 GHz at ss 105 C).
ss_cold is the ss run at 0 C that sign-off already makes for these rows. At ss_fast_rc and
ff_slow_rc the testbench also measured the lock range, because they run at their corner's own
temperature. The ratio to theory is 0.980 (38.9 MHz) and 0.946 (49.2 MHz).
