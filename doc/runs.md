# Run times

The CPU time of each bench comes from ngspice's own "Total analysis time" in the logs of one `signoff run signoff/cicada_lift.toml` on an 8-core machine, with eight runs at a time (`-j 8`), on the schematic. That whole run took 28 minutes of wall time and 178 CPU-minutes. The open-loop and drvreg decks print no analysis time in their logs; their times are the wall time of the same deck run alone by `signoff sim`.

| bench | runs in CI | CPU time a run | simulated time |
|---|---|---|---|
| closedloop | tt, ss_cold, ff_hot | 8.8, 9.2, 10.3 min | 21 us |
| closedloop, 10 uA load for the efficiency row | tt | 4.2 min | 10 us |
| accuracy | 8 mismatch samples at each of tt, ss_cold, ff_hot | 4.3 to 8.2 min (ff_hot the slowest) | 10 us |
| trim | tt | 7.3 min | 18.5 us |
| openloop | ss_cold | about 8 min | 11 us, two pumps |
| drvreg | tt, ss_cold, ff_hot | seconds | AC |

The closed-loop runs are over their budget of 8 minutes, and the accuracy runs far over theirs of 1.5 minutes. The accuracy bench still starts from zero and runs through the whole start-up, because a state near regulation cannot be preset without a result from another run. On a 2-core machine the same run would take about 90 minutes, inside CI's limit but far from its 30-minute aim.

A whole CI run (`.ci/run` on a fresh clone of this version with an empty HOME: installs, build, unit tests, controller testbench and `signoff run`) took 25.4 minutes of wall time and 159 CPU-minutes on the same 8-core machine, and ended with SIGNOFF OPEN and exit code 0.
