# Output buffer failures

## Singular matrix while the ring starts

A trial chain with a 48-fin last stage reported a singular matrix on the second chain node during dynamic gmin stepping at ss, which the runner then treated as an error. Only the ring nodes had initial conditions, so the operating point had to settle the chain against the forced p3. Giving every chain node an initial condition that agrees with p3 removed the warning.

## Operating point fails at ss and 0 C

With the DCO in the deck, the transient operating point failed at ss and 0 C with a timestep too small on an internal node of a code buffer, so the run aborted. The testbench now starts the transient with `uic` from the same initial conditions, and every corner and temperature runs.

## Relative run folder breaks the includes

The first runs with `--run-dir build/runs/outbuf_tt` stopped because ngspice could not find the corner header. ngspice runs inside the run folder, and the runner then wrote the include paths as given. The runner now resolves the folder itself, so the testbench's own workaround was removed.

## Duty cycle high on the DCO

On the stand-in ring the far-end duty cycle was within 0.4 % of 50, but on the DCO it rose to 51.7 % at tt and 52.0 % at ss. The DCO header holds the ring's high level near 0.64 V, so an input stage that switches at vdd/2 sees p3 high for only 48 % of the period. The first PMOS was cut from 4 to 3 fins, which lowers the threshold towards the middle of the ring swing and brings the duty cycle to 50.0 to 50.4 %.

## Unbalanced far-end rise at ss

With equal PMOS and NMOS fins in every stage, the far-end rise was 23 % slower than the fall at ss (18.8 ps against 15.3 ps). The PMOS of the second and last stages was raised to 1.25 times the NMOS, which brought the rise to 16.4 ps.
