# cp_core datasheet (snapshot)

Measured by `make flow` on 2026-12-16 (ngspice 45, KLayout 0.30.8, Magic 8.3.629, netgen 1.5.321;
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
| sky130 | KLayout sky130A_mr.drc 0, Magic drc(full) 0 | netgen: match | 0 | 3517.6 / 3517.6 um2 | 280 s |
| sg13g2 | run_drc.py (extra rules, no density) 0 | KLayout deep: match | 0 | 1900.2 / 1900.2 um2 | 184 s |

## Figures per corner (schematic / extracted)

Mismatch and deviation over the window 0.3 V from either rail (limits 1 % and 5 %); Monte Carlo
3-sigma of the mid-window mismatch, 40 fixed-seed runs (limit 2 %), with 3-sigma of each run's
worst-window mismatch beside it; fixed charge per pulse from the two-width charge bench (largest
of up/down over the window's edges and middle). Extraction is C only, so the DC rows repeat
exactly; the fixed charge is where the extracted capacitance shows.

| kit | corner | mismatch % | deviation % | MC 3-sigma % (worst-window) | fixed charge fC sch / ext |
|---|---|---|---|---|---|
| sky130 | typical | 3.07 / 3.07 | 3.78 / 3.78 | 1.61 (0.96) | 422 / 483 |
| sky130 | slow | 7.13 / 7.13 | 8.13 / 8.13 | 1.36 (1.48) | 449 / 503 |
| sky130 | fast | 3.39 / 3.39 | 3.28 / 3.28 | 1.88 (1.17) | 404 / 480 |
| sky130 | slow N, fast P | 3.17 / 3.17 | 3.99 / 3.99 | - | 423 / 489 |
| sky130 | fast N, slow P | 3.59 / 3.59 | 3.58 / 3.58 | - | 421 / 477 |
| sg13g2 | typical | 10.87 / 10.87 | 7.22 / 7.22 | 1.56 (1.59) | 172 / 224 |
| sg13g2 | slow | 9.81 / 9.81 | 7.63 / 7.63 | 1.32 (1.46) | 200 / 239 |
| sg13g2 | fast | 16.44 / 16.44 | 14.50 / 14.50 | 1.82 (1.86) | 159 / 225 |
| sg13g2 | slow N, fast P | 11.90 / 11.90 | 7.61 / 7.61 | - | 167 / 219 |
| sg13g2 | fast N, slow P | 9.86 / 9.86 | 6.81 / 6.81 | - | 175 / 230 |

The charge bench agreed with the DC figures at every corner on both netlists (currents within
10 % or 0.1 point, same sign), and the Monte Carlo figure at typical with the sizing's Pelgrom
estimate (within a factor of 1.4).
