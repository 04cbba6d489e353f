# Design failures

Each note below records something that did not work during the first cut, with its cause and the
fix. The notes are grouped by block. The runs they name are this project's benches, on the
schematic.

## Loop and bench failures

### Extra clock edges in the logic from an adc_bridge

A counter in Icarus, clocked through an `adc_bridge` with `in_low` 0.3 V and `in_high` 0.4 V,
counted two for every rising edge. The bridge gives an unknown level between its thresholds,
and Verilog treats both 0 to x and x to 1 as rising edges. Every bridge into the logic now
uses one threshold (`in_low` equal to `in_high`, at vdd/2).

### Fifteen Newton iterations a time point

The first free-running runs of the core took 20 s for 2.6 ns, with 15 iterations a time point.
The kit's standard cells come with extracted parasitic networks, and ngspice's default sparse
solver converged poorly on them. With `.options klu` the same run takes 3.9 s at 3 iterations a
point, so every transient deck now asks for KLU (`.noise` keeps the default solver).

### Operating point of the whole core fails

With `.ic` on the ring nodes, the operating point of the core did not converge under KLU, and
source and gmin stepping failed too. The fine bank's gate loads, whose source and drain are one
net, leave internal nodes that are singular in DC. The loop decks start from `uic` with the ring
nodes set by `.ic`, as the DCO bench does.

### Time step too small on a reference edge

The first closed-loop runs stopped with "Timestep too small" at 10.2 ns and then at 14.2 ns,
each time exactly at the end of a falling ramp of the PULSE source of the reference, once
`d_cosim` had events within a picosecond of that breakpoint. Raising the `d_cosim` delay from
1 ps to 5 ps only moved the failure. The reference is now a sine squared by two kit BUFx4
buffers, which gives 5 ps edges and puts no breakpoints in the run, and the `d_cosim` delay is
5 ps, which is small against the 4 ns reference period.

### The loop bench timed out in CI

A CI run stopped the loop bench at tt after its 40-minute limit. The machine had changed under
the project: the 100-inverter check of the designer notes took 9.3 s alone where the notes give
4.9 s, and the loop deck ran at 24 s a simulated ns alone and 36 s with eight jobs side by side,
against 3.4 s when the bench was written. A 237 ns settling run would have taken over two hours.
The first nanosecond of the loop deck, run with step caps of 1, 2 and 4 ps, took 1026, 527 and
272 time points, so the step was set by tmax and not by the truncation error. The loop bench now
caps the step at 4 ps, the harness writes the presets and the start on a bus clock of its own
instead of spending 16 reference cycles on them, the band search starts from two probes instead
of a bisection. The bench at tt with 32 tracking cycles took 33 minutes with seven other jobs
running and locked with 24 cycles in the window. Every other bench was cut to a few minutes a
corner in the same way (see the block pages).

### Too few tracking cycles at ff

With 28 tracking cycles, tt and ss locked with 20 and 18 cycles in the window, but ff ended with
13. At ff the first readings after the restart were saturated fast (code 0) for six cycles, so
the FTL raised the fine code from 85 to 87 before the ring walked in, and the reading only
settled in codes 1 and 2 at 89 ns. The run tracks for 36 cycles again.

### Step caps that the decks did not take

A 4 ps cap on the TDC sweep deck stopped with "Timestep too small" at a reference edge (node
`xbuffer_en.n_m0_g`), so the TDC bench keeps a 2 ps cap. The divider's fmax clock, rewritten as a
`floor()` B source to avoid the extra points after each PULSE breakpoint, stopped the same way at
11.6 ns, and the PULSE source stays. The first sign-off run with the new caps then stopped the
same way in three places that the single-corner runs had not reached: the loop deck at ff (20 ps
after the pulse at 21.1 ns, 4 ps cap), the divider's fmax deck at tt and ff (4 ps) and the
injection run at the set-point at ff (2 ps). At ff the loop deck stopped at the same instant with
`itl4=50` and with `rshunt=1e12`, and `method=gear` stopped at 0.5 ns, so the cause is a step
that jumps across a fast event rather than a floating node. `spice.run` now runs a deck that
stops on a too-small time step again from the start with every cap halved, at most twice, and
keeps the stopped run's log beside it.

### e read high beyond the p5-to-p1 delay

`injection_errors` paired each pulse with the measured p5 rise whose natural p1 fall lay nearest
it. When e exceeds the p5-to-p1 delay (about 25 ps), that p5 rise comes after the pulse, which
has already moved it. In the injection bench at ss and 105 °C the rise came 18.5 ps late, so a
pulse 74 ps ahead of the natural fall read e = 92.6 ps. The natural rises are now the last p5
rise before the pulse and that rise plus one period. The loop at tt read its starting phase error
as 27.7 ps instead of 29.1 ps, and every figure near the set-point stayed the same. The
injection bench's search, however, had stopped at the first aim that paired, and aims of 80 and
100 ps now paired with large negative advances, so a sign-off run printed a Dtau1 of about 20 ps
at every corner. The search now goes on below an aim with a negative advance, and Dtau1 at ss
and 105 °C reads 60.7 ps at e = 75.8 ps.

### Bring-up with behavioural blocks did not meet the lock rule

With the DCO and outbuf as transistors and pulse_gen, TDC and divider as behavioural Verilog,
the loop pulled the fine code from 82 down to 72 while the reading was saturated slow, and then
dithered between codes 71 and 73 with readings of 2 to 4. Only 9 cycles at the end met the lock
rule (16 needed). The behavioural TDC measures e from bridge events that carry up to one time
step of jitter each, so its reading moved by a code where a real TDC would not. The run showed
the sign, the restart of the divider from an injected edge and the capture timing, which was
its purpose, and the stand-ins were replaced one at a time after it. The bring-up runs can be repeated with
`benches/loop.py --stand-in pulse_gen,inj_nmos,tdc,divider` and smaller sets of stand-ins.

### Behavioural TDC against the transistor pulse generator

With the transistor pulse_gen and divider in place, the behavioural TDC read saturated slow for
every cycle and the FTL ran the fine code down from 56 to 25. The behavioural TDC timed the pulse
from the reference edge plus a fixed 30 ps, while the transistor pulse_gen has its own delay.
The behavioural TDC now times its start from the pulse_copy node of the circuit.

### Stop edge ahead of the start edge in the behavioural TDC

After the fix above the behavioural TDC still read saturated slow. In the loop the windowed p5
edge comes about a tenth of a period before the injection, so it arrives before this cycle's
pulse_copy edge, and the model measured it against the previous cycle's start, 4 ns earlier. The
model now measures against the previous start plus one reference period. With it the loop
locked with pulse_gen, inj_nmos and the divider in transistors (22 cycles in the lock window,
spur -29.8 dBc, e from 2.1 to 5.4 ps, run build/runs/loop_bringup2).

### Spur at the limit with the planned set-point

With every block in transistors the loop locked at tt on the first attempt (17 cycles in the
lock window, settling in 68 ns, run build/runs/loop_bringup3), but the spur was -30.4 dBc
against the -30 dBc row. The plan took the pulse's advance A to be equal to e, so that a
set-point of 3.5 ps would leave a 3.5 ps sawtooth. The injection bench measures A(3.5 ps) at
about 8 ps, and in lock the ring must lose exactly A each reference cycle, so the sawtooth is
8 ps. The logic now holds e on a programmable TDC code boundary (register SETPOINT), and the
loop uses the boundary between codes 1 and 2, where e* is about -3.5 ps and A about 4.5 ps. The
same run then gave -36.1 dBc with 25 cycles in the lock window (run build/runs/loop_tt4).

### Loop runs killed for memory

In the first whole sign-off run the three loop runs ran side by side, and the kernel killed the
ss run at 180 ns with 8.5 GB in use (the tt and ff runs held 10.8 and 9.9 GB). ngspice keeps
every node of the core, about 5000 vectors, at every time point unless told otherwise. The loop
decks now save only the vectors that the bench measures, and a 3 ns run of the core peaks at
49 MB.

### Multiphase run in lock missed the frequency-step rule

The run in lock at tt with multiphase injection (`make loop-multi`, build/runs/loop_multi_tt) held
e at -11.6 ps with a mean reading of 1.875, no count errors, a spur of -33.9 dBc and the phase
step corrected, but locked = 0. After the frequency step of 4.2 ps a cycle e rose by only 4.5 ps
and stayed there, with readings of 3, while the FTL moved the fine code by 2 codes in the 10
cycles of the run. The five pulses take up more of the step than the pulse on p1, so the TDC
sees less error and the FTL, whose KI is set for the single pulse, corrects more slowly. Not
fixed. KI should be raised for the multiphase mode, by about the ratio of the two modes' slopes
of A(e) at the held point, and the run tried again.

## Logic failures

### The port named ref

`ref` is a reserved word in SystemVerilog, so the harness could not name its reference port as
the architecture does. The port is the escaped name `\ref `, which d_cosim still finds by its
position.

### A case statement on a string

In Icarus 13, a `case` on a string variable compared wrongly without any warning, and the harness
took the wrong branch for a preset key. The harness compares keys with if and else.

### $isunknown on a concatenation of nets

`$isunknown` on a concatenation of nets returned 1 with every net at a known level, so the reset
testbench reported false unknowns. The testbench puts the outputs on one vector net first and
tests that.

### Cold start close to the 4 us row

The first calibrating sequencer locked at tt, N = 16, 3.6 us after reset in the logic bench. The
divider took one quotient bit a cycle (26 cycles for each of four divisions), and the band search
counted the final band again although the search had already counted it or its neighbour. The
divider now takes four bits a cycle and the search reuses its own counts, which brought the same
start to 2.6 us and every cold start to 2.5 to 3.2 us (run build/runs/logic_bench).

### Divider edges lost at reference edges in the logic bench

The bench's divider model scheduled the ring edges of each reference cycle up to 2 ps before the
next reference edge, so edges in that gap were never counted. A 128-cycle FLL count came out two
counts low, and the FLL left the ring 1.9 ps slow instead of 4.5 ps. Each cycle's edges now run up
to the start of the next cycle.

### No reset at time zero in the logic bench

The bench declared `rst_n` with an initial value of 0, which makes no falling edge, so the
asynchronous resets never fired and every count was X. The bench now starts `rst_n` high and
pulls it low at the start of each case, as the loop harness does.

### Constant part-select in an always_comb block

Icarus 13 answered a part-select of a local variable inside `always_comb` with "sorry: constant
selects in always_* processes are not fully supported", which the RTL tests treat as a warning.
The divider and the mantissa pick use shifts and size casts instead.

### Planted band fault not caught

The first planted fault, a band search that keeps the farther of the two bands bracketing the
target, passed every case, because the fine span reaches the target from either band and the
lock rows do not see which band was kept. The bench now checks at every exit from BAND that no
neighbour lies more than 2 counts nearer the target, and the same patch fails 22 cases.

### Calibration after reset in the loop harness

The sequencer now calibrates on its own two cycles after reset, which would have moved the coarse
code away from the preset while the loop harness was still writing its presets. The harness
first writes stop, which parks the sequencer in RESET where the codes follow the presets, and
only then writes the presets and start.

## DCO failures

### Operating point raised singular-matrix errors

The first bench decks computed an operating point. The kit buffers (HB1xp67_ASAP7_75t_R) send it
into gmin stepping, and the OSDI gate loads, whose source and drain share one net, then leave
internal nodes without a conductance, which the runner reports as singular-matrix errors. Every
transient now starts with uic from an initial condition that puts one ring node out of step.

### Ideal fixed load lost the top band at ss

A fixed ideal capacitor of 8 fF per node set the top band at tt, but at ss 105 C that band kept
only 0.623 of its tt frequency, because the capacitor grows with cap_scale while the ring slows.
The fixed load is now a pair of 93-fin gate loads per node, which keeps 0.758 and lets the tt range
stay at 2.0 to 6.5 GHz.

### Coarse steps were not binary

With capacitors in exact binary ratio the LSB step was 78 % of the mean and the carry into bit 4
was 170 %, because the 0.15 fF wire load on each switch node weakens a small capacitor far more than
a large one. The capacitors were resized from the series formula and then trimmed from measured
carry steps, which brought every coarse step within 0.94 to 1.04 of its neighbours.

### Fine code was not monotonic

With the PMOS gate loads driven straight from the kit buffers, the step from fine code 31 to 32 was
-7 MHz. The ring pushed charge into the weakly driven bit lines (f5 swung from 0.56 to 0.83 V), so a
large bit lost a larger share of its load than a small one. Decoupling capacitors on the lines
fixed the steps but delayed bit 6 by nearly a nanosecond, and a carry from 63 to 64 then slipped
the edges by 16 ps. Local inverters now drive NMOS gate loads, with bits 1 to 6 split over adjacent
nodes, which gives steps of 99 to 105 % and a 2 ps slip at that carry.

### Relative run folder broke the includes

With `--run-dir build/runs/dco_tt` the deck included `build/runs/dco_tt/header.spice`, which ngspice
could not find because it runs inside the run folder. The bench resolves the run folder, header and
netlist paths before it writes a deck.

## Injection failures

### Pulse width spread of an inverter chain

The first pulse_gen set the width with three inverters and gate loads. Its width ran from 21.2 ps at ff and 0 C to 34.9 ps at ss and 105 C, a ratio of 1.64 against the 1.57 that the 35 to 55 ps window allows. Inverter delay follows the drive current, which moves with process, supply and temperature together. The chain was replaced by an ideal resistor into a MOS gate load. The gate capacitance at mid-swing grows at ff and shrinks at ss, which offsets the resistor's scale, and the ratio fell to 1.29.

### Run aborts with an rvt gate load

A trial delay stage with an nmos_rvt gate load (drain, source and bulk on vss) stopped at ss and 105 C with a timestep too small at the first input edge, after an operating point with an implausible supply current. The same stage with slvt or lvt loads ran at every corner. The gate loads are slvt.

### Pulse width follows the wire load at ss

With 32 fins of gate load on the RC node, doubling the wire load (cwire 0.3 fF) moved the width at ss from 44.1 to 51.1 ps, more than half of it from the RC node alone. At ss the gate load is small, so 0.18 fF of wire is a large share of it. The gate load was raised to 64 fins and the resistor cut to 14.5 kOhm, and the doubled wire load now gives 53.7 ps at ss.

### pulse_copy late

With the copy path scaled down to 2-fin stack devices, pulse_copy rose 2.5 ps after the pulse at tt and 3.8 ps after it at ss. The copy stack and its drain load were made equal to the NAND3 and only the output inverter was left smaller, which brought the offset within 0.4 ps at every corner.

### Advance biased by the DCO settling

Measured against a period taken just before the pulse, the advance drifted by 0.1 ps at tt and by more at ss and 0 C. After a kick start the DCO period keeps rising for about 3 ns (by 1.4 ps a cycle at ss and 0 C at first), because the nodes behind the off switches of the coarse bank float and settle slowly. Every injection run now starts from the node voltages at the end of a 4 ns free run, and the advance is taken against a run without the pulse from the same state.

### Injection strength below 0.95

With 24 fins the injection strength is 0.59, and 96 fins (with the driver scaled) only reach 0.74. Near the set-point the pulse arrives while p1 is already falling, so the stage's own pull-down shares the transition and part of the timing error survives, roughly in the ratio of the stage current to the sum of both. This is not fixed in this block and is reported to the lead.

### Replica line timed by gates that do not follow the ring

The first multiphase line started from a NAND of ref and the mode, ran through dco_stage copies
from there, and fed each later pulse_gen through two inverters, with the NAND and the inverters
standing in for one ring stage. At tt the later pulses came 1.7 to 2.6 ps early, but 6.7 to 8.1 ps
late at ss and 7.1 to 7.8 ps early at ff (runs build/runs/multi_explore/tap_a_*), because those
gates follow the corner while the ring's stage at 4 GHz does not. The line now starts with a NAND
stage that carries a ring node's load (multi_start), and its even nodes, which rise as the ring's
nodes fall, drive the pulse generators directly.

### pulse_gen on the line nodes slowed the line

With pulse_gen as the generator of the later pulses, each tap carried its 19 fins of input gate
and R1, and the line ran about 2.5 ps a stage pair slower than the ring, so the offsets fell from
+9.4 to +1.7 ps between p3 and p4. The pulses were also 47 to 48 ps wide at tt against 42 ps,
because a line node swings only to the line's virtual supply (build/runs/multi_explore/tap_b_tt_16).
multi_pulse keeps pulse_gen's width circuit without the latch and the pulse_copy path, which
leaves 5 fins and R1 on the node, and R1 is cut to 10.5 kOhm. The offsets now run from +2.8 to
-3.1 ps at tt and the widths are 41.9 to 42.6 ps.

### Line armed too slowly for the inj_en set-up

In the first injection bench run in multiphase mode, inj_en dropped 25 ps before ref left a runt
on p3. A 1-fin latch inverter drove the 64-fin foot of the line's NAND stage, so the foot was
still on when ref rose. The latch inverter is now 4 fins and the foot 32 fins, with the ref
device raised from 12 to 14 fins to keep the stage's speed, and every set-up run gives each pulse
whole or none.

### First burst of the line slow after a restart

At ff the injection bench read the later pulses 2.9 ps early on p3 but 12.5 ps late on p4. Every
run restarted from uic with the line's inner nodes at 0 V, like the nodes behind the off switches
of the coarse banks, which settle over nanoseconds. In a run of bursts 4 ns apart the first burst
spaced the pulses 55 to 61 ps apart and every later one 48 to 53 ps (build/runs/multi_diag/bursts_tt
and bursts_ff). The testbench now settles the line with one burst and 4 ns of rest and starts every
multiphase run from that state, which gives +2.9 to -2.0 ps at ff.

### Injection strength with multiphase injection

With a pulse on every node, b at e* is 0.74 to 0.79 and the secant across 3.5 ± 2.9 ps 0.84 to
0.87 (build/runs/multi_inj_tt, multi_inj_ss and multi_inj_ff), still below the 0.95 of
injection_strength. Each later pulse meets an error that the earlier pulses have cut already and
removes only part of it, as the pulse on p1 does. A(e*) rises to 9.2 to 11.0 ps, and where the
set-point trim brings A back to 4.45 ps (e = -12.5 ps at tt) b is about 0.52. The row stays
unmet.

## TDC failures

### Inverter chain too slow for a 4 ps LSB
A first look at a tap chain of inverters gave 3.0 to 4.7 ps per inverter at tt with only the next gate as load (1 to 4 fins). Almost the whole LSB would then be intrinsic delay, which follows the transistors and not the coarse bank, so the LSB could not track the ring stage delay. The taps were changed to eight parallel drivers on the same input whose loads grow by one unit of ring-node load per tap.

### Kit buffers stalled the transient
With two kit buffers (BUFx4 and BUFx2 from the extracted kit netlist) switching in the bench, the time step fell to about 1e-17 s and 1 ns of simulation did not finish in 5 minutes. Either buffer alone ran normally. The start and window sources now drive inverters of the bench's own, and the kit buffers are kept only on the static codes.

### Pass-gate latch loaded the taps
The first capture element was a transmission-gate latch opened by a short pulse. The stored state pulled on the lightly loaded taps while the gate was open, so a tap's delay depended on the previous code and the code boundaries came out about twice the tap spacing apart. Gate inputs were needed.

### Keeper fight made the threshold depend on the old state
A clocked-inverter latch with a weak keeper removed the loading, but its write threshold moved with the stored value because the clocked inverter had to overpower the keeper. With the slow edges of the heavily loaded taps this gave a hysteresis of several picoseconds and boundaries 8 ps apart on a rising sweep. The TSPC flop avoids most of this, because its input stage decides without a fight and its keeper acts only after the decision.

### Predicted ring edges drifted
The bench first placed the start edges from the period of an idle ring. The window loads p5 through the replica, which changed the period by about 0.03 %, so e moved 0.7 ps a cycle instead of 0.5 ps. Every sweep now runs the ring with the same window pattern first and places each reference edge against the measured natural edge of its own cycle.

### Late rising taps corrupted the TSPC flops
With taps that rise on arrival, a tap arriving within about 10 ps after the clock edge pulled x low while y was still discharging. The flop then kept its old value through the keeper, so tap 0 read one at every e below the range. The taps now fall on arrival, and a falling input cannot reach x while clk is high.

### Slow falling clock let a late tap through
A tap that fell during the clock-high phase discharged y on the slow falling clock edge, because the clocked input PMOS turned on before the evaluation foot turned off, and the output flipped about 120 ps after the stop edge. The clocked input PMOS is now a 2-fin sram device, which turns on only below the foot's threshold.

### Flop decision depends on the old word near a boundary
A fine sweep started at e = 5.5 ps read code 4 where the rising coarse sweep of the same run setup read code 3, about 1 ps past the boundary. Near a boundary y is only partly discharged and the keeper settles the output towards its old value. This is not fixed yet and shows up as monotonic = 0 when both sweeps are combined. The old fine sweep's result also depended on the word the flops powered up with, so it approached the boundary from an undefined side. The TDC bench now states the side of every approach, and at tt (2 ps cap) the 1|2 boundary read from above lies 1.05 to 1.2 ps below the one read from below (-3.35 ps). At ss in a sign-off run the 7|8 boundary moved between runs and its bisection failed. The fix belongs to the flop rework on the pending list.

## Divider failures

### Keeper stronger than the TSPC output stage

The first cells held each flop output with a plain weak inverter (1 fin rvt, 60 nm). In the
1-fin cells the keeper's NMOS matched the output stage's two series PMOS, so the output of cell 2
stopped at 0.2 V and the chain never produced dout. The pull-down half of the keeper is now in
series with a clock device, so it is off whenever the output stage drives the node.

### Count lost while the clock is held low

With ce low for 300 ns at ss and 105 C, q1 flipped after about 20 to 60 ns. The cells after the
first are clocked by the previous cell's pb, so they can stop with their clock low, where the
TSPC evaluate node floats. The evaluate node now has a keeper (output and latch node in series,
so it never fights an evaluation), and the clock devices that discharge the latch and evaluate
nodes are rvt so that a floating high node leaks upwards. The first cell, whose clock is held
high when stopped, keeps the faster lvt devices.

### Unconditional evaluate keeper divided by 8 in cal16

The first version of that keeper was a single weak NMOS gated by the output. In the 1-fin cells
it outweighed the two series PMOS of the evaluate stage at ss and 105 C, so the modulus flops of
cells 2 and 3 stuck high and cal16 divided by 8. Adding the latch node in series removed the
fight.

### dout taken from the first cell's modulus flop

A cycle model of the chain found no reset state with the first cell's modulus flop low that
gives the first window N cycles after the release at every N, because that flop also triggers
the first swallow at odd N. With the flop reset high, dout would be high in reset, and win would
give the logic a false count edge whenever rst is released with ce low. A second copy of that
flop drives dout and resets low.

### Enable latch made a runt clock at tt and 0 C

The first clock gate latched ce while clk was low, with a C2MOS latch clocked by clk and an
inverted copy. Its pull-down stayed open for an inverter delay after clk rose, so a ce edge
there changed the enable inside the high half of clk and cut a runt from ck. A TSPC sampling
flop in its place still dipped ck by 0.15 V through the precharge race of its output stage. ce
is now sampled on the falling edge of clk by a C2MOS master-slave flop, and the cal16 counts stay
consistent with ce stepped over a whole period at tt, ss and ff.

### Bench operating point fails on the kit buffer

ngspice gave NaN on every node of BUFx4_ASAP7_75t_R in the operating point when its input sat
at 0 V, so no transient started. The bench now starts with `uic` and sets the ring nodes with
`.ic`.

## Output buffer failures

### Singular matrix while the ring starts

A trial chain with a 48-fin last stage reported a singular matrix on the second chain node during dynamic gmin stepping at ss, which the runner then treated as an error. Only the ring nodes had initial conditions, so the operating point had to settle the chain against the forced p3. Giving every chain node an initial condition that agrees with p3 removed the warning.

### Operating point fails at ss and 0 C

With the DCO in the deck, the transient operating point failed at ss and 0 C with a timestep too small on an internal node of a code buffer, so the run aborted. The testbench now starts the transient with `uic` from the same initial conditions, and every corner and temperature runs.

### Relative run folder breaks the includes

The first runs with `--run-dir build/runs/outbuf_tt` stopped because ngspice could not find the corner header. ngspice runs inside the run folder, and the runner then wrote the include paths as given. The runner now resolves the folder itself, so the testbench's own workaround was removed.

### Duty cycle high on the DCO

On the stand-in ring the far-end duty cycle was within 0.4 % of 50, but on the DCO it rose to 51.7 % at tt and 52.0 % at ss. The DCO header holds the ring's high level near 0.64 V, so an input stage that switches at vdd/2 sees p3 high for only 48 % of the period. The first PMOS was cut from 4 to 3 fins, which lowers the threshold towards the middle of the ring swing and brings the duty cycle to 50.0 to 50.4 %.

### Unbalanced far-end rise at ss

With equal PMOS and NMOS fins in every stage, the far-end rise was 23 % slower than the fall at ss (18.8 ps against 15.3 ps). The PMOS of the second and last stages was raised to 1.25 times the NMOS, which brought the rise to 16.4 ps.

### Injection strength out of reach for a pull-down on one node

The own row injection_strength (b of at least 0.95) was attempted three times at tt, each
measured as the secant of A(e) across 3.5 ± 2.9 ps with the pulse_gen driver scaled with the
fins: 24 fins gave 0.596 (build/runs/inj_tt), 48 fins 0.694 (build/runs/inj_fins48_tt) and
96 fins 0.748 (build/runs/inj_fins96_tt). At the loop's set-point, e* = -3.5 ps, the 24-fin
injector gives 0.44 to 0.47 over the corners (build/runs/injection_final_tt, injection_final_ss
and injection_final2_ff). There the ring's own fall on p1 has passed vdd/2 before the pulse
does, and the p2 stage has begun to switch. A pull-down on p1 can only speed up the rest of
the fall, and the charge that p2 has already taken stays, so part of the error survives any
injector. An ideal conductance of 20 ohm or 5 ohm from p1 to vss, switched by the pulse in
place of inj_nmos (analysis runs build/runs/injection_bound_tt and injection_bound5ohm_tt, from
a copy of the testbench outside the project), gave b of 0.726 and 0.744 at e* and no slope
above 0.884 from e = -10 to 6.4 ps. It also raised A(e*) to 7.3 ps, against the 4.5 ps that the
spur allows. No single pull-down injector can reach 0.95 at the set-point, so the row stays
unmet with 0.748 as its best figure. Multiphase injection, in a later issue, is where b is
measured again.

### Advance read high at ff after a halved step cap

At ff nearly every injection run stops on a too-small time step in the kit buffer of the DCO
enable about 25 ps after the pulse, and the runner runs it again at a 1 ps cap. The advance was
still taken against the schedule run at 2 ps, whose ring is 0.075 ps a cycle slower, so every
advance at ff read 0.47 ps high (a_setpoint_ps 5.15 against 4.68 ps, build/runs/injection_final_ff
and injection_final2_ff). b was unaffected because every point shared the error. The testbench
now compares each run with a schedule run at its own cap. Starting every later run at 1 ps
instead cost more CPU (214 against 206 s, build/runs/injection_final3_ff), because the runs that
pass at 2 ps then ran at 1 ps as well, so it was dropped.

### Lock-range sweeps read held cycles wrongly

The first lock-range sweeps of the DCO bench judged a cycle held when the error moved by less than
half the lag. On the fast sweep at tt the error trails a falling lag, so cycles at 6 ps of lag read
as lost and the span came out at 0.69 of the theory (build/runs/dco_lock_tt25). A count of p1
falls between pulses then flagged a slip wherever e crossed zero, and at ss 105 C a pulse that
moved the edge by more than half a period looked held, because e wrapped to a small change. A
cycle is now held when the pulse gives back at least 75 % of the lag in its direction and neither
e nor the advance moves by half a period.

### Lock-range sweep plan off by the step cap

The sweep's lags were planned from the injection bench's schedule at 2 ps, but the sweep ran at
4 ps, where the ring is slower, so every lag read 5 to 6 ps high. At ff the sweeps stop on a
too-small step and run again at 2 ps, which moved the lags the other way, and the fast sweep began
at a negative lag and failed (build/runs/dco_bench_ff_0). The bench now plans from a schedule at
the sweep's own cap and moves the second sweep to the cap that the first one ran at. The slow sweep
at ff also ended still in lock, because its advance falls gently past the top, so it now runs to
1.6 Dtau1 over 6 cycles.

### Probe and sweep at different step caps

With the carry-pair sweep at 50 steps a period and the bottom probe at 4 ps reused as the sweep
point of band 63, the overlap of the pair 62/63 at ss 105 C read 28.3 % against 23.4 %. The
probes now give only fmin and fmax, and the sweep runs band 63 itself.

## TDC start-delay DAC failures

### DAC delay moved the set-point

The two start-delay DAC stages add about 35 ps to the start path. Copies of both stages in the
stop path at the same codes still left the set-point 3.6 ps high at tt, because the copies are
driven by p5 rather than by pulse_copy. The stop path's trim copy is now held at d = 24, which
gives -3.68 ps at tt (tdc bench, schematic).

### Trim step set by the logic's buffer

The PMOS loads of the trim DAC took their charge from the d nets, which moved by 66 mV on every
start edge even with a decoupling device of four times the load. The step fell to 0.40 ps and
depended on the driver. Each bit now has a local buffer of one fin per four load fins, which
gives 0.447 ps a step at tt.

### Dither bank copies too small to switch

The first dither units carried bank copies of about 0.01 to 0.05 fF, small against the 0.15 fF
wire load on each switch node, so the coarse code hardly changed them and the span fell with a
heavier band (0.63 LSB at N = 13 against 0.78 at N = 19). Units of 0.375 of a tap unit with a
smaller gate part give 0.82, 0.88 and 0.80 LSB at N = 13, 16 and 19 at tt, but 0.655 at ss and
0.979 at ff, so the dither's tracking over the corners stays open.

### Dither step set by the start edge

A design deck with a sharp start edge gave about half the span that pulse_copy gives for the
same cells (0.42 against 0.76 LSB). The sizes are therefore set on the bench's DAC run, with
pulse_gen driving the start.

### Hysteresis check stopped the bench

The check run that approached the set-point from above stopped the bench whenever the flops
held their old decision by more than 1 ps. The bench now walks a falling ladder and prints
hysteresis_ps (1.12 ps at tt, 2.15 ps at ss, 0.63 ps at ff), which the flop rework must bring
down.

### Mixed step caps misplaced the edges at ff

The check run ran at 2 ps while the earlier sweeps had been halved to 1 ps after a too-small time
step, so e landed up to 1.9 ps off its plan. Every sweep after a halving now keeps the halved cap.

### Too-small time step at ff is not in the TDC gate loads

At ff the TDC bench's idle run (2 ps cap) and the loop deck (4 ps cap) stop with "Timestep too
small" while the injection pulse is rising, and the tt loop deck with the start-delay DACs
stopped once at 96 ns on a 4 ps cap. The singular-matrix warning before each stop named a
different node in each run (tap6, p4, c2, internal nodes of gate loads), none of them switching.
Counted over 21 step caps from 1.5 to 2.5 ps, the stops stayed at the same instants with every
source-equals-drain gate load removed from the TDC and pulse_gen, and with the whole TDC
replaced by one inverter. Three slvt inverters loaded only by the wire estimate stop the same
way at ff with a 3 to 5 ps cap, but not at tt or with 1 fF on their last node, and tolerances,
the solver and the integration method do not change it (runs build/runs/timestep_small). The
kit model ties both internal nodes of a gate load to its terminals through its 1 mOhm minimum
resistance, so the earlier reading of these warnings as floating internal nodes does not hold.
No circuit fix is found. The runner's rerun at half the cap stays the workaround, and the item
stays on the pending list.

### The too-small time step comes from the kit model's gate tunnelling current

A later search found the cause in the device model, not in the circuit. An injection fit deck of
the loop bench at ff (2 ps cap) stops 42 ps after each reference edge, every time at the same
instant, with a step of 2.5e-24 s and trouble at an internal node of the kit buffer on the DCO
enable, whose input stage sits at zero drain-to-source voltage. The stop stays with gmin up to
1e-9 S, abstol up to 1e-8 A, vntol, reltol, chgtol, trtol, rshunt, pivtol and Gear
integration. It goes away with a copy of the ff model card that sets igcmod = 0, which turns off
the gate-to-channel tunnelling current, and the same copy also clears three stopping runs of the
three-inverter slvt chain (caps 3.3, 3.7 and 4.6 ps). Setting gidlmod or bulkmod to 0 changes
nothing (runs build/runs/lead_ts). The kit's model is used as delivered, so nothing in the
project can remove the stops. The runner's reruns at 0.8 of the cap stay the workaround.

### Halving the cap doubled the cost of a stopped run

The runner reran a deck that stopped on a too-small time step at half its cap, so a loop deck
that stopped at 96 ns of 108 cost about three times a clean run (tt, with the start-delay DACs,
run build/runs/loop_tt of a clone). Whether a deck stops depends on its step history more than on
its cap (6 of 21 caps between 1.5 and 2.5 ps stopped the TDC idle deck at ff), so the runner now
tries 0.8, 0.64, 0.5 and 0.25 of the deck's cap in turn.

### Restoring trtol in the loop deck saved no CPU

ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, so the loop deck with its
`d_cosim` logic runs under a tighter truncation-error control than the block benches that the
model is fitted to. With `set xtrtol=7` the loop bench at tt (clones of commit de5105e, runs
/tmp/xt_7 and /tmp/xt_base) took 800 against 816 CPU s, and its figures moved by at most 0.3
percentage points of phase-step error, 0.05 dB of spur and 0.04 ps of e. The 3.2 ps step cap, not
the truncation error, sets the deck's step, so the option was not taken. At ss it left e at
-1.36 to -1.04 ps and the phase-step error at 44 %, so the tighter control in the loop deck is
not what holds e above the fitted e* there.

## Planted fault failures

### Injector fault patched a schematic that nothing rebuilt

The fault injector_fins patches cells/inj_nmos.sch in signoff's copy of the project, but the
benches read build/netlists, which the copy takes over as built, so the injection bench in the
copy ran the 24-fin injector and b_setpoint did not move (0.465 at tt, the clean figure). The
fault now names `make netlists` as its build step. Run alone on the patched netlist, the bench
gave b_setpoint 0.291 at tt (run build/runs/inj_fault_tt of a copy).

## Loop model failures

### Divider window one ring edge late

The model harness first sampled ce only while the divider reset was low, so the p4 edge that
follows the release was not counted and the window opened 1.2 periods after the pulse. The TDC
then never updated. ce is now sampled whatever the reset, as in div_clock.

### Verilog-A phase offset lost

OpenVAF's idt ignored its initial-condition argument in the transient, so every ring started at
phase 0. The start phase is now added outside the integral.

### Frozen ring ran slow for a cycle

A ring held still until the first start window ran at the window integral's speed, which ended a
little short of one and slowed the first cycle by about 6 ps. It now runs at full speed once half
the window has passed.

### Fitted period fell with the fine code at ss

The first CI run of the model bench stopped at ss for N = 16 and 19 with "the fitted period does
not rise with the fine code in band 5". The period fit had a free f² term, which took up the
misfit of the quadratic in the coarse code (up to 2 ps at ss) and came out at -3.8e-4 ps a
code². Over the code range that codes_for searches, the period then fell with the fine code.
The fine bank is a set of switched gate loads and its period is linear in the code (the ends and
middle of band 0 at ss lie within 0.01 ps of a line), so the fit now leaves f² out. The ss model
run at N = 16 then gave 3.74 MHz, 0.73 dB and 2.50 us (model, run build/runs/model_ss16 of a
clone).

### Bandwidth from the tones scattered from 1.8 to 24 MHz

The first CI run of the model bench read ftl_bw_mhz of 1.8 (ff, N = 19), 9.4 (tt, N = 13) and
24 MHz (ff, N = 16), while the loop equations at the KI that the sequencer set gave 3.9 to 6.2
MHz. Each tone asks for LSB/16 a cycle, a seventh of one fine code, and its gain scattered by up
to 0.5 about the loop equations and sat low on average. Twice the window (2048 cycles) and the
FTL's integrator in place of the fine code did not remove the scatter (model runs
build/runs/model_ff16_w2048 and model_tt13_w2048 of a clone). The bench now identifies the TDC's
gain from the mean reading against e over the same window and judges the row on the loop
equations at that gain. The same runs also showed g 7 to 25 % above the 0.036 target with
GAIN_TARGET 1274, because that value was set from an LSB of 0.1507 stage delays while the
reading's slope gives 3.65 to 3.89 ps, so GAIN_TARGET is now 1155.

### The extra cycle of FTL latency widened the loop

Registering the reading before the FTL (for the flow's setup) moves the fine code two reference
cycles after the pulse instead of one. The loop equations with that latency put 16 % more
bandwidth at the same g, so the model's identified gains of the sign-off run of 85575de would
have reached 6.68 MHz at ss, N = 13. GAIN_TARGET was lowered from 1260 to 1096 and then to 1050.
At 1096 the model bench gave 3.73, 4.78 and 5.79 MHz at ff N = 16, ss N = 13 and tt N = 16, at
1000 it gave 3.49, 3.86 and 3.54 MHz, and at 1050 (with the divider at two quotient bits a cycle)
3.73, 4.11 and 5.37 MHz (model, runs build/runs/lead_model_*). The tt point moves most because the
TDC gain that the bench identifies in the loop reads 2.70 ps in some runs and 3.42 ps in others,
so the row's margin depends on that fit as much as on KI.

## Loop bench failures

### First pulse 8 ps early after a rerun at a smaller cap

With the start-delay DACs in the TDC, the tt run in lock stopped on a too-small time step at 96 ns
and the runner ran it again at 2 ps, while the alignment had run at 4 ps. The ring's phase at the
first pulse moved with the cap, so the first pulse met the ring at e = -11.8 ps instead of -3.7
ps, the TDC read 0 for ten cycles and the run did not count as locked (run build/runs/loop_tt of a
clone). The free ring, the alignment and the run in lock now run at one cap, and all three run
again together after a stop.

### Lock not counted at ss: the quiet period held the start transient

In the first sign-off run of the two-run bench the ss run in lock read a mean TDC code of 2.125
over its quiet dither period, just outside the lock window of 1 to 2, and lock_corners failed
at ss. The quiet period began at pulse 3, while e was still moving from its start (-2.6 ps) to
where the pulse balances the ring's slip (+0.3 ps), and that pulse read 3. The quiet period now
begins at pulse 4. The ss run then read 2.0, on the edge of the window, because e sits about
1.5 ps above the fitted e* there (the untrimmed TDC set-point is 1.28 ps high at ss), and the
tt run read 1.375 (runs build/runs/loop_ss and loop_tt of a clone of a1f7a30). The set-point trim
of the next issue is what centres it.

### Harness and core disagreed on the DAC ports

The first CI run of the two-run loop bench stopped before any simulation with "harness and core
disagree: driven dl0..dl4, ul0..ul2". The logic had gained the trim and dither outputs d and u,
and the harness drove them, but the core had no ports for them. The core now takes dl4..dl0 and
ul2..ul0 through kit buffers, as it takes the other codes, and passes d and u to the TDC.

### Records of the out-of-reach row were taken as text

The injection_strength row listed its three attempts as sentences, and signoff read each one as
the path of a record file, so the row errored. The three attempts are now records in
doc/attempts/, one file each.

### FTL bandwidth over 6 MHz at ss, N = 13: the gain trim left out f

The model bench put the FTL's bandwidth at 6.54 MHz at ss, N = 13, and 3.01 MHz at ss, N = 19
(model, sign-off run of 8e9e482). The gain trim set KI = K / D, which holds g = KI Kfine Tref /
(f LSB) only while LSB f is constant. The TDC's taps do not follow the ring's band, so the LSB
stays near the same picoseconds while f runs from 3.25 to 4.75 GHz, and LSB f ran from 0.0106 to
0.0153 over N at ss. The logic now sets KI = K N / (16 D): f = N fref is known to it, and the
gain at N = 16 is unchanged. At ss the identified g is then 0.037 to 0.038 at N = 13, 16 and 19
and the bandwidth 5.05, 4.24 and 3.83 MHz (model, `make model CORNER=ss` on the tree of this
change).

With N in KI the spread moved to the other end: 2.87 MHz at ff, N = 13, where the dither spans
1.06 LSB and the loop sees an LSB of 4.86 ps, and 3.46 to 5.05 MHz elsewhere (model, `make model`
at tt, ss and ff on the tree of commit cc452aa). GAIN_TARGET went from 1155 to 1260, which the
loop equations at the identified gains put at 3.2 to 5.7 MHz with at most 0.9 dB of peaking.

### Model against transistors on the frequency step: one fine code decides it

The frequency-step response missed the model by 44 to 65 % in the sign-off run of 8e9e482, while
the phase step agreed within 3 % at tt and ff. The model ran each step alone from its own lock
codes, and the frequency step's response was taken with the phase step's tail added, so the
integrator's share of the phase step, a third to half a fine code, was missing when the frequency
step came. The model now runs both steps in one run at the transistor run's coarse, fine and KI
codes, its ring detuned to run exactly as slow a cycle as the transistor ring measured at those
codes. Rerun against the transistor responses of the sign-off run of 86d3463, this left the phase
step at 2.2 % and the frequency step at 48 % at tt, because the transistor loop moved its fine
code at the first cycle after the step and the model at the fourth. With the model's TDC
boundary moved by -0.5 and -1.0 ps the frequency step gave 48 % and 40 %, and at ff a boundary of
-1.52 ps (the tdc bench's untrimmed error) gave 36 % against 59 % (model reruns in exp/ folders
outside the repository). One fine code is 1.41 ps a cycle against a step of 4.2 ps a cycle, so
a code that moves one cycle apart costs 33 % on its own, and which cycle it moves in turns on
the integrator's fraction and on sub-picosecond differences in the TDC boundary and in A(e).
The row stays on the pending list with its figures.

### TDC flop reads 1 after a late start edge when the wire loads double

With every wire load doubled (0.3 fF, `make wireload` on the tree of cc452aa), flops 0 and 1 of
the TDC read 1 in every cycle at tt and ff down to e = -16 ps, so the TDC bench found no 1|2
boundary, and at ss the boundary sat 3.73 ps from e* with 3.66 ps of hysteresis (doc/wireload.md).
The cause is charge sharing in the flop's input stage. Node a, between the clocked pull-up N2 and
the data pull-up N1, floats at vdd while clk is high. When the tap falls in that phase it shares
onto x through N1, x rises to about 0.28 V, and N5 discharges the floating y until q flips
(hand-made decks of the refine run with the inner nodes written out, both wire loads). The same
charge sharing shows at the normal wire load, where y fell below vdd/2 within one cycle in the
same decks.

### Set-point trim resolved only an eighth of an LSB

The first set-point trim took both readings of a skip with the loop's own dither. The fine code's
limit cycle locks to the 8-cycle dither, so the baseline at each dither step repeated exactly
and every pass of 8 skips gave the same sum. The trim ended 0.96 ps late at ff, and 1.30 ps late
at tt once the FTL hold was widened, against a 0.45 ps step (logic bench). Both readings of a skip
now take the trim's own dither code, and 64 skips pair every loop dither step with every trim
code, which brought the measured mean jump within about 1/16 LSB of the true one.

### Masking the trim's readings hid a loss of lock

With the whole recovery after a skip left out of the saturation count, a half-period phase jump
that landed on a skip counted only 3 of its 4 saturated readings, the loop stayed LOCKED and
recovered in 0.03 us, so the case no longer tested a loss of lock. Only the two readings about
the missed pulse are now left out, and the bench's phase jumps come 8 cycles after a skip.

### The set-point trim kept skipping pulses after it had settled

The first trim skipped a pulse every 33 cycles for as long as LOCKED lasted, and by estimate that
leaves about 0.9 ps rms of deterministic jitter on the output with sidebands at fref/33. The trim
now stops once a decision finds A on target or `d` turns back, sets trim_settled, and starts
again only after a register write or a new entry to LOCKED. The logic bench's trim case fails
when the trim has not settled after its 16 decisions or skips after settling; with the settling
removed from a copy of rtl/setpoint_trim.sv, that case failed at every corner.

### The trim settled one step off at ff with the six-bit step

With the six-bit trim's step at ff (0.407 ps, run build/runs/trim6_tdc_ff), the logic bench's
trim_setpoint_late case held e 0.43 ps from the target after the trim, over its one-step bound
(run build/runs/trim6_logic). The trim stepped down to d = 22, where the bench's model puts e
0.07 ps below the target, read A low there, stepped up to 23 (+0.34 ps) and settled on turning
back. The trim resolves the mean jump to about 1/16 LSB, which is about 0.5 ps of e at ff, so a
bound of one step (0.41 ps) leaves no room for it, and the five-bit step (0.415 ps, ending at
-0.10 ps) passed by where the sub-LSB phases fell. A rule that settles on the code nearer the
target by the two sums about the turn also ended at 23, and two rounds a decision did not settle
within the case's 16 decisions (scratch copies of rtl/). Two rounds with the case's time scaled
to match settled at 23 again, 0.43 ps from the target, so the shortfall is a bias of the mean jump
and not its noise. Taking the bench's reference at the register's own target (39/32 of the
bench's 3.75 ps LSB, 4.57 ps rather than 4.5 ps) together with the nearer-code rule moved the
start of the case and settled at 24, 0.90 ps from that target. Both were reverted. With the
reading registered once more before the FTL and the trim (for the flow's timing, see the flow's
notes), the same case passed at ff (0.34 ps) and tt (0.38 ps) and missed at ss (1.03 ps against
0.52 ps). The end point moves by up to a picosecond with any change of timing, so the bias most
likely comes from the FTL's limit cycle: a skipped pulse samples the ring's slip at one phase of a
cycle between two fine codes 1.41 ps a reference cycle apart, and the skips, one every 4 dither
periods, need not fall evenly over that cycle. This is not shown by a run yet. The case stays a
miss, with logic_bench on the pending list.

### TDC flops settled a marginal decision towards their old output

The 1|2 boundary read from above lay 1.12 ps (tt), 2.15 ps (ss) and 0.63 ps (ff) below the
boundary read from below. On a test deck of the taps, the stop replica and eight flops, every node
matched between the two approaches until the clock edge, and the first difference appeared on y.
The y device of the output pull-down sat next to q, so the node below it took the old q during
precharge and kicked y down when the clock emptied it. A marginal y then drifted for the whole
clock phase and rested halfway, where the keeper on q favoured the old output. The clock device
now sits next to q, and two 1-fin sram pull-ups cross-couple x and y so that y falls or is held
up within the clock phase. Hysteresis is now 0.11, 0.05 and -0.12 ps (tdc bench, runs
build/runs/tdc7_tt, tdc7_ss and tdc7_ff). The fix moved the decision about 5 ps later, so the
stop copy of the trim went from d = 24 to 31.

### A sense-amplifier flop shrank the TDC's LSB

A StrongARM flop that compared the tap with its own inverse decided where the taps cross mid-rail
rather than low on their falling edge. The LSB shrank from 3.6 ps to about 2.5 ps. Its outputs
also stuck halfway when the tap crossed during evaluation, which left 1.1 ps of hysteresis. The
TSPC flop was kept, with the fix above.

### The TDC sweeps at ff lost their plan when a step cap shrank

A refinement run stopped on a too-small time step at 2 ps and ran again at 1.6 ps. That moved the
ring edges under a plan made at 2 ps, and the fine sweep left its bracket open. Any sweep that
shrinks the cap now restarts the sweeps from the idle run, and the ff sweeps start at 1.6 ps.

### TDC set-point spread under mismatch exceeds the trim range

With a 15 mV sigma threshold offset on every FinFET, the untrimmed 1|2 boundary spreads 10.9 ps at
3 sigma over 20 seeds at tt. One seed lands 11.8 ps below nominal, which the 5-bit trim (-7.1 to
+6.7 ps about nominal) cannot reach (mismatch bench, run build/runs/mm7_final). The TDC's own
devices carry most of it (10.3 ps at 3 sigma with offsets on them alone, run
build/runs/mm7_only_tdc). tdc_stop alone moves the worst seed by 4.8 ps (run
build/runs/mm7_s12stop), probably because its stop node is slow, a 4-fin NAND stack into 30-fin
gate loads; that is not proven. No fix yet. Candidates are a faster stop node, wider devices in
the start and stop paths, or a trim DAC with one more bit. The 15 mV sigma is not scaled with
device size, which is pessimistic for the wide devices.

### Injection pulse too short with ss transistors and small passives

At ss transistors, 0.665 V, 105 C with resistors and capacitors at -20 %, the pulse is 34.42 ps
against the 35 ps floor (crossings, run build/runs/cross_injection_ss_fast_rc of a clone,
schematic). R1 is an ideal resistor that follows res_scale, while the 64-fin gate load that
offsets it follows the transistors, so the compensation only holds where the two move together,
as at the locked corners. At ss, 0.735 V, 0 C with passives -20 % the width is 33.05 ps, and at
ff, 0.665 V, 105 C with passives +20 % it is 53.37 ps (runs cross_probe_injection_short and
_long). That 20.3 ps spread is wider than the 35 to 55 ps window, so re-centring R1 cannot fix
it alone. The pulse width must depend less on the ideal resistor; the case is listed as pending.

### A faster stop replica did not settle the set-point spread

The second attempt at the set-point under mismatch removed the 30 + 30 fin gate load from the
stop replica's output stop_b, which cut its delay from 29.7 to 17.2 ps, with two 1-fin inverters
restoring the stop delay and a bank copy of 0.253 of a ring node restoring the band slope (with
0.316 the tdc bench lost the N = 13 boundary at tt). Offsets on one cell at a time for the worst
seed put the spread in about five slow stages, not one node: the stop copies of the dither and
trim moved it 3.3 ps, tdc_stop 4.8 ps, the start DACs 1.3 ps, the flops and the taps 0.3 ps
each. The mismatch bench then passed on seeds 1 to 20 (trimmed 0.41 ps at mean plus 3 sigma,
run mm2_tt_2 of a clone), but on seeds 21 to 40 the old and new replicas spread 9.19 and 9.15 ps
untrimmed (runs mm2_old_b and mm2_tt_2b), so the change removed little of the spread. The
apparent gain came from redrawn offsets, because the bench draws one offset a device in name
order and two added devices changed every later draw. The change was not taken. It did bring the
untrimmed boundary's spread over the corners from 3.7 to 1.2 ps, at 2 % of LSB and a larger
N = 13 error (+0.39 ps), which a later attempt can weigh. A real fix needs an architecture
choice: fewer slow stages between p5 and the flops' clock, a sixth trim bit, or the trim moved
into the stop path.

### A sixth trim bit covers the set-point spread, with mismatch of its own

The third attempt gave the trim DAC a sixth bit, a 64-fin PMOS load behind a 16-fin local buffer
like the other bits. Its 63 steps of 0.41 to 0.52 ps span 25.6 to 33.0 ps over tt, ss and ff (tdc
bench, runs build/runs/trim6_tdc_tt, trim6_tdc_ss and trim6_tdc_ff). The new load, which both
copies carry even when it is off, added 9 ps to the start path at d = 0, and with the stop copy at
d = 47 the untrimmed set-point fell 2.9 ps and the trim code at tt rose to 37. TDC copies side by
side on one ring put the sixth bit's own share at 2.7 ps (build/runs/trim6_probe), so the stop
copy is held at d = 41, and the trim codes are 31, 26 and 35. The boundary also follows the band
more than before (-5.58 and -1.26 ps at N = 13 and 19 at the code of N = 16, against -4.68 and
-1.74 ps), and the first tt run stopped because the band's ladder of ±2.5 ps missed N = 13, so
that ladder now spans ±4 ps.

The mismatch bench then met the row on both sets of seeds: 13.6 ps untrimmed and 0.40 ps trimmed
at mean plus 3 sigma on seeds 1 to 20 (run build/runs/trim6_mm_tt), and 10.1 and 0.33 ps on seeds
21 to 40 (build/runs/trim6_mm_tt_b), with no seed out of range. The new devices redraw the offsets
after them in name order, so seeds 1 to 20 were run again with every older device on its
five-bit offset (build/runs/trim6_legacy). That gave 13.3 and 0.83 ps, and seed 12 read -17.1 ps,
needed more than d = 63 and ended 1.04 ps from e*. The gain is therefore real, but the sixth bit
adds spread of its own (up to 3 ps at one seed), because its 64-fin load takes the same 15 mV as a
1-fin device, and the worst seed keeps about one code of margin. The change was taken.

### Noise deck's operating points fell into gmin stepping

The first `.noise` deck of the noise bench drove the codes through kit HB1 buffers and the
injector gate from pulse_gen. Every operating point reported singular matrices and fell back to
dynamic gmin stepping, 2387 iterations and 2.4 s a point, about 4 minutes for 90 runs, and adding
rshunt=1e12 made the operating point fail outright. The `.noise` deck now holds the codes and the
injector gate with sources, which reach the ring only through gate capacitance, and the 90 runs
take about 5 s. The transient that measures the ISF keeps the buffers and pulse_gen.

### Ring noise counted only at the pulses

Passing the free ring's noise through 1 - JTF gives the output only right after each pulse. A
white-noise ring run edge by edge through the same loop equations gave 0.58 ps against 0.385 ps,
because every edge between pulses carries the ring's drift since the last one. Treating the whole
correction as a step held to the next pulse then overstated flicker below 1 MHz by up to 40 times
in rms, because the FTL corrects in a ramp over the cycle. The budget now takes the injection's
correction as a step held for one cycle and the FTL's as a ramp, with the noise folded down from
near multiples of the reference, and agrees with the edge-by-edge runs within 8 % in every decade
(tests/test_noise_bench.py repeats those runs).

### The run in lock lost its lock verdict at tt and ss

In the sign-off run of commit a143c06 the transistor run in lock printed transistors_locked 0 at
tt and ss, where the run of 85575de had 1 at every corner. At tt the frequency step of 4.2 ps a
cycle raised e by 5.4 ps and had not turned it back by the end of the 10 cycles: the fine code
moved from 89 to 87 only, because the FTL now acts two cycles after its pulse and GAIN_TARGET is
1050 (both for the flow's setup), so the correction comes later than the window. At ss the quiet
dither period read a mean code of 2.125, just above the lock window, with e at +0.25 to
+0.57 ps at the six-bit trim code 26. The model's settling run locks at every corner, and ff
holds lock. Not mended yet.

## Flow failures

### Half-cycle paths from the TDC word miss setup at the slow corner

The routed logic misses setup by 1.39 ns at the kit's slow corner (run
build/signoff/ringinject.sim.flow/spec/flow/tt, layout). `tdc_word` is captured on the falling
edge of `clk`, and the decode, the FTL's product, shift, add, saturation and clamp all have to
reach `f` by the next rising edge, 2 ns later, where they take about 3.3 ns. The integrator, the
set-point trim's code and flags, and `prdata` when it returns the reading fail from the same
start point by up to 0.89 ns, and the divider's full-cycle path from the divisor to the remainder
by 0.07 ns. The fast corner meets setup with 0.37 ns to spare. The reading is now registered on
a rising edge before the FTL and the set-point trim, and again for the register file, and the
loop equations of the model carry the extra cycle. That left -18 ps at the slow corner on a bus
read and on one step of the sequential divider, whose four chained subtracts a cycle became two.
The next run met setup by 0.103 ns at the slow corner (run
build/signoff/ringinject.sim.flow/spec/flow/tt of commit a9b7e97, layout).

### Detailed routing takes most of the flow's CPU time

The stock detailed router takes 24 of the flow's 41 CPU minutes on the 10,000 cells of `ctrl`
(run build/signoff/ringinject.sim.flow/spec/flow/tt), and its first iteration alone takes 6.5 to
7.5 minutes. A core at 30 % utilization instead of 50 % cut the violations of the first
iteration from 2295 to 1821 but not its time (runs build/runs/flow_first and
build/runs/flow_exp, the latter with the reference relaxed to 6 ns). The flow therefore costs far
more than the 5 CPU minutes planned for it, and no fix is made.

## The double difference missed the trim target with the loop's dither on its first reading

The first build of the double difference (e2 - e1) - (e1 - e0) read e0 with the loop's dither
code and e1 and e2 with the trim's own. trim_setpoint_late then settled 2.12 ps late at tt and
1.66 ps late at ff (logic bench, model equations). Its decisions missed the true A(e0) by up to
1 ps, because e0 and e1 lie close together in lock but were quantised on different codes, so
their difference carried the full LSB/8 error of both readings. The trim now puts its own code
on all three readings, and the FTL is held from e0 on. The case then ended +0.03, -0.07 and
+0.43 ps from the target at tt, ss and ff (logic bench of commit 37864bb).

## trim_setpoint_late at ff ended 0.02 ps over its bound

With the double difference the trim at ff reached `d` = 22, where the loop held e 0.07 ps early
of the bench's reference, read A below its target and settled one code up, 0.43 ps late against
the bound of one trim step (0.41 ps). The register's target of 39/32 LSB is 4.577 ps at the
bench's LSB of 3.756 ps, about 0.15 ps of e later than the reference of A = 4.5 ps, and the
decisions still miss A(e0) by up to 0.4 ps at the LSB/8 resolution of the dithered reading, so
the last two codes missed the target by about the same. When a decision turns back, the trim now
keeps whichever of the two codes missed its target by less in its own decision. The case then
ends at `d` = 22, -0.10 ps from the reference, and tt and ss keep +0.03 and -0.07 ps (logic
bench, model equations). The same rule had not helped while the jump was a single difference.

## The band wait and the state-decoded outputs missed setup in synthesis

The first build of the flops for `c`, `cal16` and `ce` and of the 7-cycle wait after a band
change timed the coarse code's age from the sequencer's next state. On the synthesised netlist at
the slow corner, with ideal clocks and no wires, the age counter missed setup by 66 ps, on a path
that starts at the falling-edge TDC capture and runs through the lock detect into the next state.
The age is now taken off the `c` flop a cycle late, which the window's start cycle covers, and
the sequencer and the set-point trim take the registered reading, so only the FTL starts a path
at the falling edge. The worst path before placement then had 35 ps to spare, into `c`.

## One GAIN_TARGET cannot hold g within 10 % of 0.036 at every N

At GAIN_TARGET 1260 the model gave g = 0.0332, 0.0368 and 0.0457 at tt, N = 13, 16 and 19 (runs
build/signoff/ringinject.sim.model/spec/model/tt_ndiv_13 to _19, RTL of commit b6ee79c). KI carries N / D, so g follows
only the LSB that the FTL sees, which falls from 3.91 to 2.85 ps over N. The spread of 1.37 is
wider than the ±10 % window, so GAIN_TARGET is centred at N = 16 and N = 19 lies 27 % over
0.036. The bandwidth stays inside its row (4.03 to 4.84 MHz). Not mended, because the spread
belongs to the TDC's LSB.

Attempt 1 scaled KI by (N + 48) / 64 in place of N / 16, which follows the fitted LSB over N
(about N^-0.8) within 0.5 %, with GAIN_TARGET 1153. The logic bench held KI within 0.7 % of the
new formula (build/runs/logic_n48, failures 0), and g at the fitted LSB came to 0.0366, 0.0364
and 0.0385 at tt, 0.0376, 0.0364 and 0.0344 at ss and 0.0364, 0.0385 and 0.0385 at ff (N = 13,
16 and 19, model, runs build/runs/model_n48_tt, _ss and _ff), all within 7 % of 0.036. The
bandwidth row reads g at the TDC slope that the stimulus run shows, though, and that slope moved
away from the fit: at ff, N = 16 the loop saw an LSB of 4.58 ps against the fit's 3.29 ps, so g
fell to 0.0276 and ftl_bandwidth read 2.86 MHz against its 3 MHz floor. Near the set-point e
sees the eight dithered copies of one tap boundary, so the mean reading rises one eighth of a code a dither step, and the slope that the loop sees
tends to 1 / (8 dither steps), not 1 / LSB, wherever the dither's step is not LSB / 8. At ff the fitted
steps are 0.607, 0.513 and 0.416 ps at N = 13, 16 and 19, 8 steps of 4.86, 4.10 and 3.33 ps against
LSBs of 3.95, 3.29 and 2.88 ps, and the stimulus runs read 4.25, 4.58 and 2.68 ps against e, or
4.57, 4.16 and 3.09 ps with each dither code's offset taken out (read from the runs' logic logs and
raw files with a script that was not kept). At tt with GAIN_TARGET 1260 and KI carrying N
(run build/runs/model_head_tt, commit 93bbce7) the loop read 3.78, 3.64 and 2.92 ps, between the
fitted LSBs of 3.91, 3.31 and 2.86 ps and 8 steps of 4.12, 3.76 and 2.97 ps. The dither carries most of the reading's variance, so
a slope taken against e alone also scatters by about 10 % over the 1024-cycle window. The change
was taken back, because a met row may not be missed. The gain that the logic can centre is the
FTL's only when the dither's step tracks the taps, which the dither built from copies of the tap
unit is planned to give.

## DCO plate hold failures

### Plates held to vdd alone drifted ten times more than floating ones

Holding each open plate of the coarse bank to vdd alone, through a resistor scaled as 1/C behind
a PMOS gated by the bit (time constant 3.2 ns at tt), made the period drift more after a band
change, not less: 3.68 ps a reference cycle at tt 25 C and 10.5 ps at ss 105 C between 5 and 20 ns
after the change (build/runs/dco_hold_trials/vdd_hold_tt_25 and split/stage_vdd_ss_32_31,
schematic), against 0.32 ps at tt 0 C and 1.08 ps at ss 105 C with the floating plates
(build/runs/dco_drift_before_tt_0 and dco_drift_before_ss_105). The cause is the current that
charges a released plate by about 0.7 V, not the level at which it settles: with the holds tied to
an ideal source at 0.5, 0.7 or 0.85 V the settled period at band 31 differs by 1.4 fs
(build/runs/dco_hold_trials/level). The plate's charge returns through the ring node, and about
half of it leaves through the stage's PMOS into vring, so the header supplies less and the ring
runs fast until the plate has settled. Tied to vring alone, the same change drifted -3.25 ps at tt
and -7.6 ps at ss. The fix holds each plate through equal halves to vdd and to vring, which cancels
most of the effect at tt (0.29 ps at 0 C, 0.07 ps at 105 C).

### The split hold still misses the drift row

With equal halves the drift from 5 to 20 ns after a band change is 0.29 ps a reference cycle at
tt 0 C, 0.20 ps at ss 0 C, 0.85 ps at ss 105 C and 0.18 ps at ff 0 C (runs
build/runs/dco_after_tt, dco_after_ss and dco_after_ff, schematic), against 0.1 ps. The share of vdd that cancels it moves with the corner
and the temperature: cold and fast needs more vdd (the drift is negative at tt 0 C and ff), hot and
slow more vring (positive at ss 105 C), and at ss 0 C the carry drifts -0.20 ps one way and
+0.17 ps the other, so no fixed ratio meets 0.1 ps everywhere. A hold that settles
before 5 ns would need a time constant under about 0.7 ns at tt, and its resistance would then
load an open plate by more than the top band can lose (a small-signal estimate, not a run). Not
mended. A lever not tried is a vdd half
whose conductance follows the transistors (a PMOS stack) against a vring half that follows
res_scale.

#### Faster holds (attempts 3 to 6, not kept)

The resistors were cut to a quarter, a fifth, a sixth and an eighth, which keeps the equal split
and shortens the time constant in proportion (0.61 to 0.70 ns at ss 105 C for an eighth). Runs
`signoff sim signoff/ringinject.toml dco --corner ss --at temp=105` and `injection --corner tt` on
the schematic, in build/runs:

| resistors | band_drift_ps at ss 105 C | b_setpoint_n13 at tt | fmax at ss 105 C (GHz) | runs |
|---|---|---|---|---|
| as built | 0.850 | 0.4963 | 4.8846 | dco_after_ss, inj_tt_rest |
| a quarter | 0.163 | not run | 4.9197 | d4_ss105 |
| a fifth | 0.083 | 0.5013 | 4.9294 | d5_ss105, d5_inj_tt |
| a sixth | 0.046 | 0.5028 | 4.9376 | d6_ss105, d6_inj_tt |
| an eighth | 0.018 (0.003 to 0.020 at all six corners and temperatures) | 0.5058 | 4.9515 | d8_*, d8_loop_tt |

The drift row is met from a fifth on, and every other DCO row held at an eighth at all six
corners and temperatures (d8_tt0 to d8_ff105). But the two halves pass a static current from vdd
into vring on every open plate, which the small-signal estimate above left out: it speeds each
band with open plates (fmax +1.4 % at an eighth) instead of slowing it, so the injection bench
tunes 3.25 GHz at band 28 with fine code 98 against 86, and b at the set-point, which grows with
the fine load, crosses its row's 0.50 at N = 13 (0.4963 before, a margin of 0.7 %). At an eighth
the loop bench at tt also missed quiet_slip (-0.142 ps against 0.1): the lock code moved 8 codes
from the free run's probe code, and the DCO fit's slope over those codes was 1.3 % steep. A hold
to one rail alone carries no static current, but with a time constant of 0.7 ns its charging
current at 5 ns is still about 0.2 ps of drift at ss 105 C, scaled from the runs held to vdd
alone above (an estimate, not a run). The hold as built is kept and band_drift stays listed.
Levers not tried: a lower b at N = 13 through the injector or the fine bank, which moves the
planted injector fault's context too, and a second free run at the lock code in the loop bench,
which would take the fit's slope out of quiet_slip.

### Plates started at vdd on every stage

The first initial condition put every plate at vdd. A plate follows its output through a
capacitive divider of 0.81 to 0.99, so on an output that starts at vdd it sat about 0.3 V below its
settled average and on one that starts at 0 V about 0.3 V above, and it then charged through the
hold. With the hold to vdd alone, the top band's sweep window read the period 1.18 ps a reference
cycle away from its value at 20 ns (build/runs/dco_hold_trials/vdd_hold_tt_25, start_00).
spice/dco.sp now starts each plate of the ring at vdd (1 +- k/2) in step with its output, which
leaves 0.04 to 0.34 ps (start_drift_ps).

### The fast lock-range sweep ran at a finer cap than its schedule

After the hold went in, the fast sweep at tt 0 C stopped twice on a too-small time step and ran
at 2.56 ps, while its schedule came from a 4 ps run, so its first lag was -1.6 ps instead of
+2.9 ps and the bench failed (build/runs/dco_after_first_tt, schematic). The bench already moved
the next sweep to the finer cap. A sweep that ran at a finer cap than its schedule and did not
start in lock now runs again on the schedule of its own cap.

### The ff 0 C run outgrew the multiphase sweep and the bench's time-out

With held plates the ring at ff 0 C stayed in lock to the end of the multiphase slow sweep (1.2
times the burst's advance), and the bench failed (build/runs/dco_after_first_ff). The sweep now
runs to 1.6 times in 8 cycles. The run then passed 15 minutes, because the drift runs add about
500 CPU seconds at ff (build/runs/dco_after_second_ff), and the bench's limit is now 25 minutes.
The run of build/runs/dco_after_ff took 971 CPU seconds at 0 C.

## Run in lock from the bench's own fits

### The lock misses of a143c06, cause corrected

The run in lock of a143c06 preset KI from a bench constant (g = 0.036, KI 22/2^8 at tt), so
GAIN_TARGET never reached it, and its trim codes were typed from earlier TDC bench runs. With the
FTL acting two cycles after its pulse, the 4.2 ps frequency step was not turned back within 10
cycles at tt. The run in lock now takes KI from the logic's gain arithmetic at the RTL's
GAIN_TARGET, the trim code from its own TDC fit, and judges the frequency step on the FTL's
integrator over 12 cycles. On the tree with one cycle of FTL latency and the held coarse plates
it holds lock and corrects both steps at tt, ss and ff (results in the loop bench's page).

### The DCO bench's deck cannot place the lock code

The fine code of the run in lock was to come from the settled period of the DCO bench's deck. At
tt, coarse 17, fine 84, that deck's ring ran +6.70 ps slow a reference cycle at 17 to 20 ns (run
build/runs/probe_dco), the model's DCO fit on it said +4.12 ps (4.4-period runs), and the core
with the divider held ran -0.12 ps at 5 ns (build/runs/probe_core) and with the divider running
-2.12 ps at 9 to 12 ns (build/runs/dev1_tt). The deck's stand-in inverters on p2 to p5 load the
ring more than the core's own cells: without them the deck's ring ran -52 ps (probe_dco_bare).
With the held plates the gap grew to 8.8, 17.1 and 7.8 ps a cycle at tt, ss and ff (runs
build/runs/ra_tt, ra_ss and ra_ff), 6 to 12 fine codes. The bench therefore takes the slip from
a free run of the core itself (codes held, reference running, divider released, no logic, no
injection) and moves the model's period at the band by the fit's miss there. The stand-ins of the
DCO bench's deck are not changed here.

### The free runs probed another band at ss

In run build/runs/dev3_ss the probe code came from the band that the DCO fit finds for A(e*) of
slip, band 5, while the run in lock used band 4. The free runs at band 4 then read -148 ps, and
the line was carried 101 codes to fine 121: the quiet period read a mean code of 2.0, e sat
0.9 ps above the fitted boundary, and quiet_slip_error_ps was +0.92 ps. The probe is now the
code on the lock band itself.

### model_agreement: attempts

1. The model on the DCO fit from the DCO bench's deck, with the RTL before one cycle of latency
   (run build/runs/dev1_tt, tt): 126.8 %. The fit ran the ring 6.1 ps a cycle slower than the
   quiet period showed, so the model's e walked off after each step.
2. The same run with the model's period moved at the band to the free run of the core: 19.7 %
   (phase step 2.7 %). The rest is one fine-code event at pulse 26, a cycle earlier in the model.
3. One cycle of latency and GAIN_TARGET 1260 (runs build/runs/dev3_tt, dev3_ss and dev3_ff,
   before the held plates): 21.3, 21.0 and 19.9 %, each set by code events one cycle apart in
   the frequency response. Above code 3 the model's TDC reads a code higher than the transistors
   do at the same e: the readings of the run at tt put taps 3 to 5 at least 0.6 ps above the
   fitted tap delays (6.76, 9.86 and 13.24 ps against the 1|2 boundary), so the model's
   integrator runs a cycle ahead. The fitted taps come from a deck of the taps alone, and the
   taps behind the start-delay DACs step the same (within 0.05 ps), so the difference lies in the
   stop path or the flops as the core loads them.
4. Both merged, with the held plates (runs build/runs/ra_tt and ra_ss): 16.0 and 18.5 %, phase
   steps 1.9 and 1.2 %.
5. Both merged, static codes held by sources (runs build/runs/rc_tt, rc_ss and rc_ff, commit
   3b973d2): 23.2, 22.7 and 19.4 %, phase steps 1.3 to 2.5 %. The boundary fit's deck with the
   core's kit buffers on t[7:0] moved the fitted boundary by less than 0.01 ps
   (build/runs/probe_loaded_tt and _ff), so that load is not the cause of the TDC's offset.

The offset of codes 1 to 3 was later traced to the dither DAC's memory of its last code, not to
the stop path or the flops ("The dither DAC remembers its last code", below).

### The boundary of the quiet period against the TDC fit at tt

In run build/runs/ra_tt the quiet readings put the set-point boundary at -2.65 ps, 0.78 ps above
the TDC fit's -3.43 ps at the same trim code. The fit reads the boundary on the TDC bench's deck,
whose TDC drives no kit buffers on t[7:0] where the core's does (design review, LB-5); at ss the
two agreed within 0.32 ps.

### The dither DAC remembers its last code

The quiet boundary's offset and the code events that set model_error_pct have one cause. ctrl
moves the dither code u on the reference's falling edge, and in the core the u bits switch a few
picoseconds after the start path's return edge, when the dither's output is already high. A bit
turned off at that moment keeps its switch node at ground, so at the next start edge the node is
pulled below ground and the bit still slows the edge. A bit that has been off for a whole cycle
does not, because the return edge lifted its floating node first, and that is the state that the
TDC fit measures with its codes held. The dither order 0, 4, 2, 6, 1, 5, 3, 7 turns a bit off on
the steps to codes 2, 1 and 3, and those codes started late against the fitted step by 0.76,
1.24 and 0.74 ps at ff and 0.64, 0.94 and 0.57 ps at tt. That lifted the quiet boundary by
0.63 ps at ff, and at tt it put the readings 0.50 ps apart, more than a dither step, so no
boundary was printed. The same excess makes the transistors read a code lower than the model at
codes 1 to 3, which is the earlier finding that taps 3 to 5 read high.

The loop bench now times each pulse's start edge through the two DACs from pulse_copy and start_t,
prints the delays, and prints quiet_dither_deviation_ps (0.94 ps at ff, 0.65 ps at tt) and the
boundary taken with the measured delays, quiet_boundary_start_error_ps (+0.31 and +0.42 ps), which
gate nothing (schematic, runs build/runs/qb1_ff and qb1_tt of a worktree at commit 298f9f2). At ss
the deviation is 0.44 ps and the boundary with the measured delays lies 0.44 ps above the fit's,
against 0.27 ps with the fitted step (run build/runs/qbm_ss, commit c1b1c7f). What
remains with the measured delays is the mean excess over the eight codes, 0.30 ps at both
corners, a true shift of the loop's set-point. Decks of pulse_gen and the TDC alone reproduced the
memory when the codes changed while the dither's output was high, and showed none (within
0.03 ps) when they changed while it was low. The stop path, the flops' decision point, the
multiphase loads and the loop deck's time step each moved the delays by less than 0.1 ps.

Attempt: the trim DAC ahead of the dither in both paths, so that the dither sits on a rising
node. The memory went (every code within 0.19 ps of its held delay), but the trim's capacitors
load a rising node far less than a falling one, and the TDC bench at ff gave a trim step of
0.144 ps and a range of 9.1 ps against 0.407 ps as built, too little range for mismatch (run
build/runs/qb2_tdc_ff of the same worktree). It was taken back. The fix left is to move u while
the dither's output is low, by a flop a bit in the TDC clocked on the start edge with ctrl
issuing u a cycle ahead, or to delay the DAC's return edge past ctrl's code change, or to give
the dither a rising output of its own with an inverter on each side. The dither is being rebuilt
from copies of the tap unit, and the fix goes in with it.

## Failures of the merged tree in its clean-clone run

### Cold start over 4 us at tt, N = 19

The clean-clone run of commit d7f59e8 (run /tmp/ci16, model, tt, N = 19) took 4.032 us from ring
phase 0.875, where every other phase locked within 3.43 us, against 3.40 us at most in the logic
branch's own run of commit b6ee79c. A count wait of 6 cycles after a band change in place of 7
moved the late phase to 0.25 and gave 4.008 us (run /tmp/fix), so the wait is not the lever.

Cause, read from the sequencer's log of that run (cold_7): not a TRACK attempt, as first
written here, but a second FLL correction. The code interpolated from the gain counts was 53,
and the FLL stepped 53, 52, 51 before one 128-cycle count fell within one count of its target;
at phase 0.75 it stopped at 52 after one step, and at 0.375 the interpolation gave 52 and the
first count was accepted (2.79 us). One count is about one fine code at N = 19 (0.087 ps of a
210 ps period, 4.1e-4, against 1 / 2432), and the count moves by one with the ring's phase at the
window's edges, so the one-count exit is met or missed by phase. Each extra window costs 0.6 us.

Fix: the FLL exits when the correction from its count is at most two codes, keeps code + correction
for TRACK and takes the pull-in code from the same count (ctrl page, "FLL"). The codes come
from a count as before, so nothing is lost in accuracy, and one extra division (23 cycles)
replaces a 128-cycle window.

### A runt on the multiphase line at ss

In the same run the injection bench stopped at ss: with inj_en dropped 25 ps before ref, the
idle multiphase line still fired whole pulses on pulse3, pulse5, pulse2 and pulse4 between 194 and
347 ps, before the reference edge at 300 ps, while the main pulse stayed low. The bench passed at tt
and ff. Dropping the cell-level initial condition that starts the held plates at vdd did not
change it (run /tmp/fix).

Cause: the start of the deck, not the injector. The run starts from uic with the line's nodes
near 0.26 V, and the line's first stage pulls line1 up through its 2-fin PMOS against the stage's
load; at ss it reached 0.45 V only at 300 ps, so the line's settling wave ran down the stages
and fired each later pulse generator once between 126 and 350 ps (deck rerun in /tmp/dbg with
the line's nodes written). Fix: the enable setup runs in multiphase mode start the line from its
rest state, ref low and inj_en at the run's starting level, taken 2 ns into a deck of the idle
line. The check is unchanged. The injection bench then ran through at ss, tt and ff (runs
build/runs/inj_ss_rest, inj_tt_rest and inj_ff_rest): pulse width 47.9, 41.7 and 37.3 ps, b at
the set-point 0.439, 0.466 and 0.477.

### The TDC bench's time-out at tt

In the clean-clone run of commit e2a55bc the TDC bench at tt stopped at its 20-minute time-out,
one deck short of its end (the trim at N = 19), and tdc_setpoint had no figure there. It spent
999 CPU s at tt in the run of d7f59e8, about 17 minutes on one core, and CI runs up to eight
benches at once, some of them with pools of their own. The time-out is now 30 minutes, with that
reason beside it in signoff/ringinject.toml; the bench is unchanged.


## Junctions on every device

### The junctions took the top band under its row

With source and drain junctions on every FinFET (34.1 aF a fin at zero bias) and the DCO's sizes
unchanged, fmax at ss, 105 C fell from 4.885 to 3.932 GHz and the calibration could no longer
reach N = 16 to 19 at ss (run build/runs/jx_dco_ss of branch i14-junctions, schematic). The
ring-node drains add about 1.5 fF a node, and at the top band the open coarse switches' drains
load the node through the off capacitors. The re-cut grew the coarse capacitors 6.4 to 9.5 % and
cut the fixed load from 93 + 93 to 49 + 49 fins. A cut of 3.6 fF with 6 % more capacitance (trials
t1 to t3) left fmin at ff, 0 C between 3.16 and 3.20 GHz, too close to its row. As re-cut, fmax at
ss, 105 C is 5.118 GHz, fmin at ff, 0 C 3.149 GHz, the least overlap 17.30 % and the normalised
fine gain 0.937 to 1.041 (runs dco_final_ss, dco_settle_tt and dco_settle_ff of branch i14-dco).

### The open switches' junctions make the ring drift after a band change

band_drift went from 0.07 to 0.85 ps a reference cycle to 2.2 to 13.9 ps (same runs). Each open
switch's drain junction sits on its plate, in series with the coarse capacitor, and its
capacitance falls about 6 aF/V a fin while the released plate charges with the hold's 2 to 5 ns.
Without those junctions the same change (band 58 to 5 at tt) drifts -0.16 ps against -6.60 ps
(trial t4nj). Three attempts at ss, 105 C on the change 58 to 5 (-13.65 ps as built) did not meet
0.1 ps, because an open plate swings about 0.3 V above vdd and any PMOS with a terminal on it
clamps the top of the swing: a 1-fin precharge across each hold resistor for about 1 ns
(-5.84 ps, ring 1.8 % slower), a hold to vdd alone with a precharge path (+16.15 ps, 3.1 %
slower), and plates held at vdd/2 (+36.55 ps, 6.4 % slower) (runs build/runs/dco_trials/a1 to a3
of branch i14-dco). The hold as built is kept, and band_drift stays pending. The logic waits 28 ns
after a band change, and from 28 to 42 ns the drift is 0.006 ps at tt and 0.088 ps at ss, 105 C.

### Benches read the ring before its plates had settled

The same settling broke every bench that starts the ring from spice/dco.sp and measures within a
few nanoseconds. The DCO bench's lock-range sweep did not start in lock at ss, 105 C and tt, 0 C
(first lag -0.97 and -0.23 ps against a plan of 4.4 and 3.0 ps), so signoff counted no DCO row as
measured there. The loop bench read its natural slip 4 to 6 ns into the free run, with a drift of
-0.32 ps between its two spans, and quiet_slip missed at tt with -0.33 ps (run
build/runs/jx_loop_tt). The TDC bench's ladder at N = 19 landed up to 2.8 ps off its plan and
missed the boundary. The DCO bench now settles the ring for five hold time constants before the
lock range and runs its fmin and fmax probes for 25 ns, the loop bench reads its natural slip from
28 to 30 ns (drift 0.036 ps, quiet_slip 0.070 ps at tt, run build/runs/jx_loop2_tt), and the TDC
ladder runs again on its own edges before it steps out.

### multi_start no longer armed within its setup at ss

With the junctions, the injection bench's multiphase setup run at ss gave no whole pulse on
pulse3 with inj_en raised 25 ps before ref. multi_start's 1-fin arming NAND and input gate could
not move the latch node in the 35 ps before ref. The old pulse generator failed the same deck, so
the new pulse timing did not cause it. Both are now 2 fins, which leaves 5 to 10 ps of setup
margin at ss. line1's load bank still had the DCO's sizes from before the re-cut and now matches
the re-cut stage.

## The dither DAC from copies of the tap unit

### The dither ahead of the trim spanned 1.65 LSB

Built from whole tap units on a 16-fin node and driving the trim directly, the dither spanned
1.65 LSB at tt (trial v1_tt of branch i14-tdc). The trim's 2 + 2 fin inverter with its 100-fin
gate load turns a slower input edge into about 2.4 times the delay shift. The cell now ends in a
receiver and an output inverter of its own, so the trim sees the same edge at every code.

### The span followed the band a third as much as the LSB

With only the switched units on its node the span read 1.01 LSB at ss and 0.75 at ff (trials E).
A tap's arrival at the flop grows faster than its load, because the flop's input responds to the
tap's slope, while the dither on a fast node sees only the capacitance. 28 tap units held on the
node give it a tap-like edge. The driver is 13 fins, 6.5 times a tap rather than 8, because a unit
switched through source, drain and a pass gate counts about 0.8 of a tap unit (16 fins gave 0.66
LSB at ff, trial K). The span is now 0.867, 0.936 and 0.826 LSB at tt, ss and ff, and 0.834 and
0.902 at N = 13 and 19 (runs i14_tdc_tt, _ss and _ff, schematic).

## The pulse timed by ring stages

### The first planted pulse-width fault crashed the bench

A fault that reversed the replicas' code bus made the pulse wide enough to stop the injection
bench in its multiphase setup check, and signoff counts a crash as no catch. The planted fault now
ties the replicas' code pins to vss (the top band). It moves pulse_width to 28.3 ps at tt and 22.6
ps at ff. At ss it gives 38.2 ps, inside the row, because the ring's band there is already near
band 0.

## Merging the three blocks

### The loop's set-point ladder missed the moved boundary

On the merged tree the loop bench stopped at tt and ss before its run in lock: "no set-point
boundary within 3.5 ps" of e* (runs build/runs/i14_loop_tt and i14_loop_ss). With the junctions
and the new dither the untrimmed boundary sits up to about 7 ps above e* (4.21 ps against -3.21 ps
at ss), and the first ladder's rungs landed 2.6 to 3.9 ps off their plan on the settling ring.
The fit now runs the ladder again on its own edges and then steps it out by its own span, above
first, as the TDC bench does at the other bands. The loop bench then locked at tt and ss (runs
i14_loop3_tt and i14_loop2_ss).

### The TDC bench's memory deck lost the pulse generator's code

The dither's memory deck was written on the TDC branch while pulse_gen gained its coarse-code
ports on another, so on the merged tree its pulse_gen lines had too few ports and ngspice stopped
on the deck. The four TDC crossings failed this way (make crossings, runs build/runs/cross_tdc_*).
The deck now passes the coarse code as the bench's other decks do.

### The multiphase lock-range sweep started outside lock at ss

On the merged tree the DCO bench stopped at ss, 105 C with "the slow sweep did not start in lock"
in its multiphase sweep (run build/runs/i14_dco_ss). The scan for the largest multiphase advance
read 121.4 ps at e = 74.3 ps, next to -102.7 ps at 84.3 ps, where the re-timed later pulses
(about 4.4 ps early) move the ring by about half a period. The sweep starts at 0.6 of that
advance, 72.9 ps, which is outside the lock range. A second sweep from half that lag aimed its
first pulse at the same e, the lowest point of the scan, and failed the same way (run
build/runs/lockonly/ss105). No row reads the multiphase lock range, so the bench now leaves its
multiphase figures out with the reason in its log, and the default mode's figures stand. The
multiphase scan is not mended and stays on the pending list.

## CI runs

### The flow and mismatch benches timed out in the clean-clone run of 400e544

In the clean-clone run of commit 400e544 (8 cores, empty HOME), the flow bench went past its
3000 s limit in detailed routing, and the mismatch bench had not finished after its 15 minutes.
Neither printed a value, so logic_period, logic_setup, logic_hold, logic_routing,
setpoint_mismatch and spur_mismatch were left without one, and the planted fault flow_gray_bound
had nothing to catch. The run took 139.6 minutes and 626.6 CPU minutes. The clean-clone run of
ee2d44f had taken 429 CPU minutes, and each bench now took 1.6 to 2.7 times its CPU seconds of
that run. That commit changed only documents. Run alone on an idle machine, the outbuf bench at tt
took 63 CPU s, and 104 CPU s about 30 minutes later. The cause is the machine's speed, which
drifted during the run. No fix was made: the benches and their time-outs are unchanged, and CI
was run again.

### The clean-clone run of 400e544 took 141 minutes, over CI's 120

The same run (see above) took 5389 s in its spec phase and 3007 s in its faults. The spec phase
kept all eight cores busy until its last ten minutes, so its length was its CPU time, and the
loop bench's three corners (58 to 62 minutes each) set its end. The faults were set by the flow's
planted fault, which reran the flow on two router threads until its time-out, while the two
circuit faults ran the injection bench at three corners, one after another (2160 and 2194 s).

Three changes cut the work without touching a row, and two time-outs were raised:

| change | effect | run |
|---|---|---|
| the flow runs on eight router threads instead of two | same layout and figures (setup 0.1867 ns, hold 0.0214 ns, no violations, 14798 cells); 30 minutes on an otherwise idle machine, 7895 CPU s against 2905 | build/runs/flow8 |
| the DCO bench's drift runs take a 2 ps step cap instead of 1 ps | each change's drift within 0.007 ps at tt 0 °C, about half the CPU time | build/runs/drift_step_tt0_2p |
| the multiphase runs of the DCO and injection benches, which no row reads, run in `make multiphase` and no longer in CI | about 370 CPU s off each lock-range run of the DCO bench and about 150 to 280 s off each injection run | build/runs/inj_tt_nomulti |
| the mismatch bench's time-out goes from 15 to 30 minutes and the TDC bench's from 50 to 60 | the time-outs stay above the runs' lengths on a loaded machine | |
| the flow's make runs at niceness 10, its time-out goes to 4500 s and the bench's to 80 minutes, and the noise and model benches' time-outs go to 20 minutes | see below | |

A run of the flow on a copy at 40 % core utilisation and a placement density of 0.55 left 2731
violations after the router's first pass against 2907 and took 4:20 minutes for it against
5:11, so the placement was left at 50 % and 0.65 (run stopped there, /tmp/flowtrial).

Without the multiphase runs, the injection bench's runs at N = 13 and 19 start from the latency
that the default mode's set-point runs corrected, not the multiphase runs'. That moved
b_setpoint_n13 from 0.49582 to 0.4957 at tt, and every other figure printed the same.

In the clean-clone run of da4688c, which had the first three changes, the router's eight threads
ran at normal priority beside seven simulations. openroad took 3.6 cores, every ngspice run
about half a core, and the noise bench ran over its 10 minutes in its ISF run, so jitter_ps had
no value. That run was stopped after 51 minutes. The flow now runs niced, so the simulations keep
their cores and the router takes what they leave, most of the machine in the faults phase.

The clean-clone run of bb96aee passed every row that it had passed before (SIGNOFF OPEN, 39 of 43
items, every miss on the pending list), with band_drift at 13.933 ps against 13.944 ps at the
1 ps cap. It still took about as long as that of 400e544: 6339 s in its spec phase and
1953 s in its faults (5 of 5 faults caught, flow_gray_bound among them), and 139.5 minutes in all. The benches that the changes leave alone took 1.1 to 1.5 times their CPU
seconds of the run of 400e544 (the loop 4268 to 4549 s a corner against 3148 to 3376), so the
machine's speed took back what the changes saved. The niced flow's make ended 4322 s after its
start, close to its 4500 s time-out, so the time-out was raised to 6600 s.
