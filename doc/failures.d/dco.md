# DCO failures

## Operating point raised singular-matrix errors

The first bench decks computed an operating point. The kit buffers (HB1xp67_ASAP7_75t_R) send it
into gmin stepping, and the OSDI gate loads, whose source and drain share one net, then leave
internal nodes without a conductance, which the runner reports as singular-matrix errors. Every
transient now starts with uic from an initial condition that puts one ring node out of step.

## Ideal fixed load lost the top band at ss

A fixed ideal capacitor of 8 fF per node set the top band at tt, but at ss 105 C that band kept
only 0.623 of its tt frequency, because the capacitor grows with cap_scale while the ring slows.
The fixed load is now a pair of 93-fin gate loads per node, which keeps 0.758 and lets the tt range
stay at 2.0 to 6.5 GHz.

## Coarse steps were not binary

With capacitors in exact binary ratio the LSB step was 78 % of the mean and the carry into bit 4
was 170 %, because the 0.15 fF wire load on each switch node weakens a small capacitor far more than
a large one. The capacitors were resized from the series formula and then trimmed from measured
carry steps, which brought every coarse step within 0.94 to 1.04 of its neighbours.

## Fine code was not monotonic

With the PMOS gate loads driven straight from the kit buffers, the step from fine code 31 to 32 was
-7 MHz. The ring pushed charge into the weakly driven bit lines (f5 swung from 0.56 to 0.83 V), so a
large bit lost a larger share of its load than a small one. Decoupling capacitors on the lines
fixed the steps but delayed bit 6 by nearly a nanosecond, and a carry from 63 to 64 then slipped
the edges by 16 ps. Local inverters now drive NMOS gate loads, with bits 1 to 6 split over adjacent
nodes, which gives steps of 99 to 105 % and a 2 ps slip at that carry.

## Relative run folder broke the includes

With `--run-dir build/runs/dco_tt` the deck included `build/runs/dco_tt/header.spice`, which ngspice
could not find because it runs inside the run folder. The bench resolves the run folder, header and
netlist paths before it writes a deck.
