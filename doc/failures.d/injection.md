# Injection failures

## Pulse width spread of an inverter chain

The first pulse_gen set the width with three inverters and gate loads. Its width ran from 21.2 ps at ff and 0 C to 34.9 ps at ss and 105 C, a ratio of 1.64 against the 1.57 that the 35 to 55 ps window allows. Inverter delay follows the drive current, which moves with process, supply and temperature together. The chain was replaced by an ideal resistor into a MOS gate load. The gate capacitance at mid-swing grows at ff and shrinks at ss, which offsets the resistor's scale, and the ratio fell to 1.29.

## Run aborts with an rvt gate load

A trial delay stage with an nmos_rvt gate load (drain, source and bulk on vss) stopped at ss and 105 C with a timestep too small at the first input edge, after an operating point with an implausible supply current. The same stage with slvt or lvt loads ran at every corner. The gate loads are slvt.

## Pulse width follows the wire load at ss

With 32 fins of gate load on the RC node, doubling the wire load (cwire 0.3 fF) moved the width at ss from 44.1 to 51.1 ps, more than half of it from the RC node alone. At ss the gate load is small, so 0.18 fF of wire is a large share of it. The gate load was raised to 64 fins and the resistor cut to 14.5 kOhm, and the doubled wire load now gives 53.7 ps at ss.

## pulse_copy late

With the copy path scaled down to 2-fin stack devices, pulse_copy rose 2.5 ps after the pulse at tt and 3.8 ps after it at ss. The copy stack and its drain load were made equal to the NAND3 and only the output inverter was left smaller, which brought the offset within 0.4 ps at every corner.

## Advance biased by the DCO settling

Measured against a period taken just before the pulse, the advance drifted by 0.1 ps at tt and by more at ss and 0 C. After a kick start the DCO period keeps rising for about 3 ns (by 1.4 ps a cycle at ss and 0 C at first), because the nodes behind the off switches of the coarse bank float and settle slowly. Every injection run now starts from the node voltages at the end of a 4 ns free run, and the advance is taken against a run without the pulse from the same state.

## Injection strength below 0.95

With 24 fins the injection strength is 0.59, and 96 fins (with the driver scaled) only reach 0.74. Near the set-point the pulse arrives while p1 is already falling, so the stage's own pull-down shares the transition and part of the timing error survives, roughly in the ratio of the stage current to the sum of both. This is not fixed in this block and is reported to the lead.
