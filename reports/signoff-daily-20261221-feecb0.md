# Sign-off of the libraries of run daily-20261221-feecb0

Printed by `signoff run signoff/mocorr-daily.toml` (signoff 1.6c) as the last step of `make run` on commit 829e669, on the two libraries of run daily-20261221-feecb0 (`libs/daily-20261221-feecb0/`), in the project's own checkout beside `../shared`, so `lock` compared the locked limits. The kit median error of delays and slews at typ_1p20V_25C was 3.05 %.

```
signoff run signoff/mocorr-daily.toml
signoff 1.6c: mocorr-daily (models, ihp-sg13g2); logs in build/signoff/mocorr-daily
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         1 of 1 items passed, 0 s
PASS  liberty      50 of 50 items passed, 1 s
        note: arcs that the library leaves out: sg13g2_dfrbp_1 (RESET_B fall to Q fall, RESET_B fall to Q_N rise and 2 more), sg13g2_dfrbpq_2 (RESET_B fall to Q fall, setup of D and 1 more), sg13g2_sdfbbp_1 (SET_B fall to Q rise, SET_B fall to Q_N fall and 8 more), sg13g2_dlhq_1 (setup of D, hold of D), sg13g2_dllrq_1 (RESET_B rise to Q rise, RESET_B fall to Q fall and 2 more), sg13g2_slgcp_1 (setup of GATE, hold of GATE)
PASS  reference    1 of 1 items passed, 4 s
        note: corner typ_1p13V_47C was not compared: the kit ships none of its cells at tt, 1.13 V, 47 C
PASS  logic        18 of 18 items passed, 39 s
PASS  arcs         268 of 268 items passed, 57 s
        note: compared only roughly, so a tighter bound is the project's to prove: capacitance
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF PASS mocorr-daily: 5 passed; not applicable: spec, rebuilt, goals, faults
```
