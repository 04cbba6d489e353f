# Loop and bench failures

## Extra clock edges in the logic from an adc_bridge

A counter in Icarus, clocked through an `adc_bridge` with `in_low` 0.3 V and `in_high` 0.4 V,
counted two for every rising edge. The bridge gives an unknown level between its thresholds,
and Verilog treats both 0 to x and x to 1 as rising edges. Every bridge into the logic now
uses one threshold (`in_low` equal to `in_high`, at vdd/2).

## Fifteen Newton iterations a time point

The first free-running runs of the core took 20 s for 2.6 ns, with 15 iterations a time point.
The kit's standard cells come with extracted parasitic networks, and ngspice's default sparse
solver converged poorly on them. With `.options klu` the same run takes 3.9 s at 3 iterations a
point, so every transient deck now asks for KLU (`.noise` keeps the default solver).

## Operating point of the whole core fails

With `.ic` on the ring nodes, the operating point of the core did not converge under KLU, and
source and gmin stepping failed too. The fine bank's gate loads, whose source and drain are one
net, leave internal nodes that are singular in DC. The loop decks start from `uic` with the ring
nodes set by `.ic`, as the DCO bench does.

## Time step too small on a reference edge

The first closed-loop runs stopped with "Timestep too small" at 10.2 ns and then at 14.2 ns,
each time exactly at the end of a falling ramp of the PULSE source of the reference, once
`d_cosim` had events within a picosecond of that breakpoint. Raising the `d_cosim` delay from
1 ps to 5 ps only moved the failure. The reference is now a sine squared by two kit BUFx4
buffers, which gives 5 ps edges and puts no breakpoints in the run, and the `d_cosim` delay is
5 ps, which is small against the 4 ns reference period.

## Bring-up with behavioural blocks did not meet the lock rule

With the DCO and outbuf as transistors and pulse_gen, TDC and divider as behavioural Verilog,
the loop pulled the fine code from 82 down to 72 while the reading was saturated slow, and then
dithered between codes 71 and 73 with readings of 2 to 4. Only 9 cycles at the end met the lock
rule (16 needed). The behavioural TDC measures e from bridge events that carry up to one time
step of jitter each, so its reading moved by a code where a real TDC would not. The run showed
the sign, the restart of the divider from an injected edge and the capture timing, which was
its purpose, and the stand-ins were replaced one at a time after it.

## Behavioural TDC against the transistor pulse generator

With the transistor pulse_gen and divider in place, the behavioural TDC read saturated slow for
every cycle and the FTL ran the fine code down from 56 to 25. The behavioural TDC timed the pulse
from the reference edge plus a fixed 30 ps, while the transistor pulse_gen has its own delay.
The behavioural TDC now times its start from the pulse_copy node of the circuit.

## Stop edge ahead of the start edge in the behavioural TDC

After the fix above the behavioural TDC still read saturated slow. In the loop the windowed p5
edge comes about a tenth of a period before the injection, so it arrives before this cycle's
pulse_copy edge, and the model measured it against the previous cycle's start, 4 ns earlier. The
model now measures against the previous start plus one reference period. With it the loop
locked with pulse_gen, inj_nmos and the divider in transistors (22 cycles in the lock window,
spur -29.8 dBc, e from 2.1 to 5.4 ps, run build/runs/loop_bringup2).

## Spur at the limit with the planned set-point

With every block in transistors the loop locked at tt on the first attempt (17 cycles in the
lock window, settling in 68 ns, run build/runs/loop_bringup3), but the spur was -30.4 dBc
against the -30 dBc row. The plan took the pulse's advance A to be equal to e, so that a
set-point of 3.5 ps would leave a 3.5 ps sawtooth. The injection bench measures A(3.5 ps) at
about 8 ps, and in lock the ring must lose exactly A each reference cycle, so the sawtooth is
8 ps. The logic now holds e on a programmable TDC code boundary (register SETPOINT), and the
loop uses the boundary between codes 1 and 2, where e* is about -3.5 ps and A about 4.5 ps. The
same run then gave -36.1 dBc with 25 cycles in the lock window (run build/runs/loop_tt4).

## Loop runs killed for memory

In the first whole sign-off run the three loop runs ran side by side, and the kernel killed the
ss run at 180 ns with 8.5 GB in use (the tt and ff runs held 10.8 and 9.9 GB). ngspice keeps
every node of the core, about 5000 vectors, at every time point unless told otherwise. The loop
decks now save only the vectors that the bench measures, and a 3 ns run of the core peaks at
49 MB.
