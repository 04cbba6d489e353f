# Injection strength, attempt 2: the 48-fin injector

| item | value |
|---|---|
| design | inj_nmos of 48 fins, the pulse_gen output driver scaled with the fins |
| bench | injection bench at tt, run folder build/runs/inj_fins48_tt (schematic) |
| figure | injection_strength 0.694, the secant of A(e) across 3.5 ± 2.9 ps |
| limit | at least 0.95 |

Doubling the fins raised b by 0.10, so the injector was doubled once more.
