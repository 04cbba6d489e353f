# Logic failures

## The port named ref

`ref` is a reserved word in SystemVerilog, so the harness could not name its reference port as
the architecture does. The port is the escaped name `\ref `, which d_cosim still finds by its
position.

## A case statement on a string

In Icarus 13, a `case` on a string variable compared wrongly without any warning, and the harness
took the wrong branch for a preset key. The harness compares keys with if and else.

## $isunknown on a concatenation of nets

`$isunknown` on a concatenation of nets returned 1 with every net at a known level, so the reset
testbench reported false unknowns. The testbench puts the outputs on one vector net first and
tests that.
