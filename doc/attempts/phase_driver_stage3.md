# Attempt: the phase driver's third stage 20 % wider

Record of a phase_path run (schematic with the drawn wire loads, 0.9 GHz; doc/failures.md 22).

| change | edge, slow_hot | duty error, fast_cold |
|---|---|---|
| stage 3 19.4/5 and 32.7/7 um (20 % wider) | 60.4 ps | 1.008 % |

The edge still misses 60 ps and the duty error passes its 1 % budget.
