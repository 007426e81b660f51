# Attempt: the phase driver's last two stages wider

Record of a phase_path run (schematic with the drawn wire loads, 0.9 GHz; doc/failures.md 22).

| change | edge, slow_hot | duty error, fast_cold | power, tt |
|---|---|---|---|
| stage 3 20 % and the last stage 8 % wider | 60.6 ps | 1.09 % | 7.26 mW |

Budgets: 60 ps, 1 %, 6.5 mW.
