# Attempt: the phase driver's last stage 8 % wider

Record of a phase_path run (schematic with the drawn wire loads, 0.9 GHz; doc/failures.md 22).

| change | edge, slow_hot | power, tt |
|---|---|---|
| last stage 60.67/13 and 160.6/33 um (8 % wider) | 64.0 ps | 7.15 mW |

The edge then sits at the gate line's own load: widening the last stage adds its own
drain capacitance and power. Budgets: 60 ps, 6.5 mW.
