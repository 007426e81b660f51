# Attempt: line_pre's precharge switches 24 um for the start-up row

Record of a phase_path run (schematic with the drawn wire loads, tt, 0.9 GHz; doc/failures.md 29).

| change | line C | startup |
|---|---|---|
| line_pre's line switches 24/0.13 um (were 12) | 0.797 pF | 0.64 to 0.85 us at the four corners |

The start-up row (1 us) needs the wider precharge switches; each adds about 10 fF of
junction to an RF line. Budget: 0.7 pF a line, of which the LNA's gate takes 0.3 pF.
