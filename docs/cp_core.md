# cp_core datasheet (snapshot)

Measured by `make flow` on 2026-12-17 (ngspice 45, KLayout 0.30.8, Magic 8.3.629, netgen 1.5.321;
sky130A and ihp-sg13g2 0.3.0 under /opt/pdk). Regenerate with `make flow`; the numbers below
are what that run printed and wrote into `runs/KIT/cp_core/summary.json`. Block: the pump's
output stage with its bias, no A1/A2 and no dummies, so the up/down mismatch and deviation rows
are expected to fail until the regulated pump replaces it (they sit in the one unmet list).

## Sizes (from `glasp/sizing`, W/L in nm, fingers)

| kit | NMOS mirror (x3) | PMOS mirror (x2) | NMOS switch | PMOS switch | MIM | Pelgrom 3-sigma |
|---|---|---|---|---|---|---|
| sky130 | 68915/3245, 7 | 217690/2190, 22 | 1910/150 | 8625/150 | 10 x 10 um | 1.50 % |
| sg13g2 | 56610/3145, 6 | 99100/1245, 10 | 2085/130 | 5715/130 | 10 x 10 um | 1.50 % |

## Sign-off

| kit | DRC | LVS | ring check | area (boundary / KLayout bbox) | flow wall time |
|---|---|---|---|---|---|
| sky130 | KLayout sky130A_mr.drc 0, Magic drc(full) 0 | netgen: match | 0 | 3517.6 / 3517.6 um2 | 189 s (1 worker), 104 s (2) |
| sg13g2 | run_drc.py (extra rules, no density) 0 | KLayout deep: match | 0 | 1900.2 / 1900.2 um2 | 73 s (1 worker), 45 s (2) |

Every verdict is proven by its report: the KLayout reports name the top cell and list the rules
they ran (241 categories on SKY130, 862 on SG13G2), Magic found the cell, read the GDS whole and
flattened paint (280 rules in `drc(full)`), and both LVS tools saw the same devices and pins on
each side. Flow wall times are on 2 cores (`taskset -c 0,1`).

## Figures per corner (schematic / extracted)

Mismatch and deviation over the window 0.3 V from either rail (limits 1 % and 5 %); Monte Carlo
3-sigma of the mid-window mismatch, 40 fixed-seed runs (limit 2 %), with 3-sigma of each run's
worst-window mismatch beside it; fixed charge per pulse from the two-width charge bench (largest
of up/down over the window's edges and middle). Extraction is C only, so the DC rows repeat
exactly; the fixed charge is where the extracted capacitance shows.

| kit | corner | mismatch % | deviation % | MC 3-sigma % (worst-window) | fixed charge fC sch / ext |
|---|---|---|---|---|---|
| sky130 | typical | 3.11 / 3.11 | 3.78 / 3.78 | 1.53 (1.11) | 429 / 490 |
| sky130 | slow | 7.13 / 7.13 | 8.13 / 8.13 | 1.45 (1.41) | 453 / 506 |
| sky130 | fast | 3.41 / 3.41 | 3.28 / 3.28 | 2.00 (1.29) | 416 / 489 |
| sky130 | slow N, fast P | 3.17 / 3.17 | 3.99 / 3.99 | - | 430 / 496 |
| sky130 | fast N, slow P | 3.63 / 3.63 | 3.58 / 3.58 | - | 427 / 482 |
| sg13g2 | typical | 10.87 / 10.87 | 7.22 / 7.22 | 1.55 (1.53) | 175 / 227 |
| sg13g2 | slow | 9.81 / 9.81 | 7.63 / 7.63 | 1.53 (1.57) | 200 / 239 |
| sg13g2 | fast | 16.44 / 16.44 | 14.50 / 14.50 | 1.81 (1.77) | 163 / 229 |
| sg13g2 | slow N, fast P | 11.90 / 11.90 | 7.61 / 7.61 | - | 171 / 221 |
| sg13g2 | fast N, slow P | 9.86 / 9.86 | 6.81 / 6.81 | - | 179 / 234 |

Changes against the previous snapshot, each for a stated reason:
- SKY130 mismatch moved by up to 0.04 point (typical 3.07 -> 3.11): the benches now run at
  ngspice reltol 1e-5. At the default 1e-3 the DC sweep sat 0.06 uA off its own transient steady
  state at the window's high edge (the charge bench disagreed by 0.067 point there).
- Monte Carlo: each corner has its own fixed seed now (typical 20243848, slow 20920960, fast
  20701159), so the 40 draws differ from the previous run's; the SKY130 fast corner lands at
  1.996 %, inside the 2 % limit by 0.004 point (a 40-run 3-sigma spreads ~11 %).
- Fixed charge rose by 1-3 %: the tighter reltol, and 60/120 ns pulses (was 40/80 ns) whose
  difference no longer carries the settling tail of the pulse current.

The charge bench agreed with the DC figures at every corner on both netlists: currents within
0.008 % (gate: 1 %), signed mismatch within 0.008 point (gate: 0.05 point), same sign. The
Monte Carlo figure at typical agreed with the sizing's Pelgrom estimate (within a factor of 1.4).
`make flow` gave byte-identical summary.json files with one and with two workers.
