# Injection strength, attempt 3: the 96-fin injector and an ideal pull-down

| item | value |
|---|---|
| design | inj_nmos of 96 fins, the pulse_gen output driver scaled with the fins |
| bench | injection bench at tt, run folder build/runs/inj_fins96_tt (schematic) |
| figure | injection_strength 0.748, the secant of A(e) across 3.5 ± 2.9 ps |
| limit | at least 0.95 |

A 20 ohm and a 5 ohm conductance from p1 to vss, switched by the pulse in place of inj_nmos,
gave b of 0.726 and 0.744 at e* and no slope above 0.884 from e = -10 to 6.4 ps (analysis runs
build/runs/injection_bound_tt and injection_bound5ohm_tt). At e* the ring's own fall on p1 has
already passed vdd/2 and p2 has begun to switch, so part of the error survives any pull-down on
one node. The design keeps the 24-fin injector, and b is measured again with multiphase
injection.
