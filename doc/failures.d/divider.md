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

The reset state that makes the window rule hold at every N has the first cell's modulus flop
high, so dout would be high in reset and win would give the logic a false count edge, even
after the release if ce is still low. A second copy of that flop drives dout and resets low.

## Bench operating point fails on the kit buffer

ngspice gave NaN on every node of BUFx4_ASAP7_75t_R in the operating point when its input sat
at 0 V, so no transient started. The bench now starts with `uic` and sets the ring nodes with
`.ic`.
