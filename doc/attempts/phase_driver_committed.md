# Attempt: the committed phase driver with the drawn gate wiring

Record of a phase_path run (schematic with the drawn wire loads, 0.9 GHz; doc/failures.md 22).

| change | edge, slow_hot | edge, slow_cold | power, tt | line C | duty, gap, overlap |
|---|---|---|---|---|---|
| none: 90 fF of drawn wiring on each gate line (20 fF estimated before), 160 um RF switches | 63.5 ps | 57.1 ps | 6.91 mW | 0.78 pF | within 1 % |

Budgets: 60 ps, 6.5 mW, 0.7 pF.
