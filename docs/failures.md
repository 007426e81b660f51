# Design failures met on the way

Each entry: what failed, in which run, its cause and its fix. Runs are schematic-level
ngspice runs at the typical corner unless stated.

## 1. Whole deck: no operating point (singular matrix at the thru arm)
- Seen: `signoff sim signoff/filter.toml whole --corner tt`: "singular matrix: check node
  tp", then gmin and source stepping failed and the transient op gave up.
- Cause: the thru arm's line node is joined only through capacitors (1 nF, 0.3 pF, 20 pF),
  so it has no DC path; ngspice cannot solve its DC level.
- Fix: 1 Gohm from each thru-arm line node to ground in the bench (outside the IP).

## 2. RF lines sat 70 mV below vcm before done
- Seen: the whole deck's operating point and first 0.2 us: V(rfp) = 0.22 to 0.23 V against
  vcm = 0.303 V, with the phases off.
- Cause: the lines are AC-coupled on both sides (source and LNA) and, with the phases off
  until done, only switch leakage sets their DC. When the phases start, the shared CMFB
  would have to recharge 2 x 1 nF of coupling capacitance through the switches, far beyond
  its 0.1 us settling budget, and the R3 check |V(rfp) - vcm| < 10 mV would fail.
- Fix: 20 kohm rhigh from each line to vcm in filter_core. It carries no DC current, and
  beside the 50 ohm source it costs 0.25 % of signal and noise.

## 3. Whole deck too slow: XSPICE forces trtol = 1
- Seen: 0.2 us of the whole deck took 186 s (62 to 100 time points per ns); the log says
  "Reducing trtol to 1 for xspice 'A' devices".
- Cause: ngspice cuts the truncation-error tolerance to 1 as soon as the deck holds a
  d_cosim (A) device, which shortens every step of the analog part.
- Fix: `set xtrtol=7` (ngspice's default trtol) before `run`: the same 0.2 us took 97 s.

## 4. Replica common mode below vcm (calibration loop, block deck)
- Seen: a cal_loop block run with the replica's own cmfb: replica output CM 0.247 V
  against vcm 0.303 V, test legs at 0.305/0.203 V instead of vcm +- 50 mV.
- Cause: under investigation in this first cut; the legs' divider was sized for a load
  near vcm, and the switched-capacitor resistors pull the legs toward the output CM.
- Fix: pending (see signoff/pending); the mean of the two chopped searches still balances
  G_rep against f_ref C_ref, since the comparison is differential.
