# Attempt: RF switches 168 um for the slow_hot attenuation

Records of whole (extracted core, slow_hot, 0.9 GHz) and phase_path (schematic with the
drawn wire loads) runs; doc/failures.md 32.

| RF switch | attenuation, slow_hot | edge, slow_hot | power, tt | line C |
|---|---|---|---|---|
| 160/0.13 um | 7.98 dB | 63.5 ps | 6.91 mW | 0.78 pF |
| 168/0.13 um | 8.09 dB | 64.4 ps | 7.01 mW | 0.80 pF |

The attenuation limit (8 dB) sets the switch's R_on at the slow corners; a narrower
switch that would meet the phase path's budgets (60 ps, 6.5 mW, 0.7 pF) misses it.
