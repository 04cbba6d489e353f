# Divider failures

## Keeper stronger than the TSPC output stage

The first cells held each flop output with a plain weak inverter (1 fin rvt, 60 nm). In the
1-fin cells the keeper's NMOS matched the output stage's two series PMOS, so the output of cell 2
stopped at 0.2 V and the chain never produced dout. The pull-down half of the keeper is now in
series with a clock device, so it is off whenever the output stage drives the node.

## Count lost while the clock is held low

With ce low for 300 ns at ss and 105 C, q1 flipped after about 20 to 60 ns. The cells after the
first are clocked by the previous cell's pb, so they can stop with their clock low, where the
TSPC evaluate node floats. The evaluate node now has a keeper (output and latch node in series,
so it never fights an evaluation), and the clock devices that discharge the latch and evaluate
nodes are rvt so that a floating high node leaks upwards. The first cell, whose clock is held
high when stopped, keeps the faster lvt devices.

## Unconditional evaluate keeper divided by 8 in cal16

The first version of that keeper was a single weak NMOS gated by the output. In the 1-fin cells
it outweighed the two series PMOS of the evaluate stage at ss and 105 C, so the modulus flops of
cells 2 and 3 stuck high and cal16 divided by 8. Adding the latch node in series removed the
fight.

## dout taken from the first cell's modulus flop

A cycle model of the chain found no reset state with the first cell's modulus flop low that
gives the first window N cycles after the release at every N, because that flop also triggers
the first swallow at odd N. With the flop reset high, dout would be high in reset, and win would
give the logic a false count edge whenever rst is released with ce low. A second copy of that
flop drives dout and resets low.

## Enable latch made a runt clock at tt and 0 C

The first clock gate latched ce while clk was low, with a C2MOS latch clocked by clk and an
inverted copy. Its pull-down stayed open for an inverter delay after clk rose, so a ce edge
there changed the enable inside the high half of clk and cut a runt from ck. A TSPC sampling
flop in its place still dipped ck by 0.15 V through the precharge race of its output stage. ce
is now sampled on the falling edge of clk by a C2MOS master-slave flop, and the cal16 counts stay
consistent with ce stepped over a whole period at tt, ss and ff.

## Bench operating point fails on the kit buffer

ngspice gave NaN on every node of BUFx4_ASAP7_75t_R in the operating point when its input sat
at 0 V, so no transient started. The bench now starts with `uic` and sets the ring nodes with
`.ic`.
