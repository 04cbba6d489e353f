# Injection strength, attempt 1: the 24-fin injector

| item | value |
|---|---|
| design | inj_nmos of 24 fins (slvt), pulse_gen as built |
| bench | injection bench at tt, run folder build/runs/inj_tt (schematic) |
| figure | injection_strength 0.596, the secant of A(e) across 3.5 ± 2.9 ps |
| limit | at least 0.95 |

The pulse removes about 60 % of a timing error near e = +3.5 ps and 44 to 47 % at the loop's
set-point (e* = -3.5 ps, injection bench at tt, ss and ff). The injector was widened next.
