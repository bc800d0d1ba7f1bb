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

Areas as CI's run at f17adaa drew them (2026-12-19); the DRC, LVS and ring counts are the same there.

| kit | DRC | LVS | ring check | area (boundary / KLayout bbox) | flow wall time |
|---|---|---|---|---|---|
| sky130 | KLayout sky130A_mr.drc 0, Magic drc(full) 0 | netgen: match | 0 | 3495.0 / 3495.0 um2 (3517.6 before the placer's trimmed tracks) | 189 s (1 worker), 104 s (2) |
| sg13g2 | run_drc.py (extra rules, no density) 0 | KLayout deep: match | 0 | 1838.1 / 1838.1 um2 (1900.2 before the placer's trimmed tracks) | 73 s (1 worker), 45 s (2) |

Every verdict is proven by its report: the KLayout reports name the top cell and list the rules
they ran (241 categories on SKY130, 862 on SG13G2), Magic found the cell, read the GDS whole and
flattened paint (280 rules in `drc(full)`), and both LVS tools saw the same devices and pins on
each side. Flow wall times are on 2 cores (`taskset -c 0,1`).

## Figures per corner (schematic / extracted)

Mismatch and deviation over the window 0.3 V from either rail (limits 1 % and 5 %); Monte Carlo
3-sigma of the mid-window mismatch, 40 fixed-seed runs (limit 2 %), with 3-sigma of each run's
worst-window mismatch beside it; fixed charge per pulse from the two-width charge bench (largest
of up/down over the window's edges and middle). Extraction is C only, so the DC rows repeat
exactly; the fixed charge is where the extracted capacitance shows. (This table is the C-only
extraction at nominal RC of 2026-12-17; issue 18's extraction with R, at paired corners, is the
section "Extraction with R" below.)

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

## Extraction with R (issue 18)

Magic extracts the wiring's resistance as well as its capacitance on both kits
(glasp/signoff/extract.py: `extresist all` on the flattened cell, every drawn net; the
capacitors are those of Magic's capacitance netlist, since extresist counts coupling twice; the
resistor network reduced exactly to the device pins, ports and capacitance nodes; ngspice's KLU
solver), and each corner simulates the extraction spec/corners.yaml pairs with it: slow with
`high_rc` (Magic's ngspice(hrhc)), fast with `low_rc` (ngspice(lrlc)), typical and the cross
corners with `nominal` (ngspice()). Measured with `glasp flow --kit K --block cp_core --form
full -j 2` on 2026-12-18 (cores 4,5):

| kit | Magic's network (nominal) | written | mirror finger source/drain to its net's port (or capacitance node) |
|---|---|---|---|
| sky130 | 13286 resistors on 8519 nodes | 3517 on 255 (20 inner nodes kept) | 10-119 ohm (median 33) |
| sg13g2 | 407 on 288 | 689 on 83 | 2-95 ohm (median 7) |

| kit | corner (RC) | mismatch % sch / C only / RC | deviation % sch / C only / RC | fixed charge fC C only / RC |
|---|---|---|---|---|
| sky130 | typical (nominal) | 3.11 / 3.11 / 4.38 | 3.78 / 3.78 / 6.39 | 490 / 499 |
| sky130 | slow (high_rc) | 7.13 / 7.13 / 11.17 | 8.13 / 8.13 / 12.81 | 506 / 527 |
| sky130 | fast (low_rc) | 3.41 / 3.41 / 4.17 | 3.28 / 3.28 / 5.56 | 489 / 487 |
| sky130 | slow N, fast P (nominal) | 3.17 / 3.17 / 4.82 | 3.99 / 3.99 / 6.61 | 496 / 506 |
| sky130 | fast N, slow P (nominal) | 3.63 / 3.63 / 3.94 | 3.58 / 3.58 / 6.19 | 482 / 491 |
| sg13g2 | typical (nominal) | 10.87 / 10.87 / 11.11 | 7.22 / 7.22 / 7.01 | 227 / 231 |
| sg13g2 | slow (high_rc) | 9.81 / 9.81 / 11.86 | 7.63 / 7.63 / 9.81 | 239 / 243 |
| sg13g2 | fast (low_rc) | 16.44 / 16.44 / 16.63 | 14.50 / 14.50 / 14.37 | 229 / 227 |
| sg13g2 | slow N, fast P (nominal) | 11.90 / 11.90 / 12.15 | 7.61 / 7.61 / 7.41 | 221 / 225 |
| sg13g2 | fast N, slow P (nominal) | 9.86 / 9.86 / 10.09 | 6.81 / 6.81 / 6.60 | 234 / 238 |

The C-only column is the snapshot above (every corner at nominal RC); at slow and fast the RC
column differs by the R and by the paired style together. What R does: it degenerates the
mirrors, the sink most. SKY130 typical, up / down current at the window's low edge (0.3 V),
middle and high edge (1.5 V): schematic 98.91 / 96.22, 98.78 / 99.85, 97.05 / 100.11 uA;
extracted 97.80 / 93.61, 97.67 / 97.58, 95.69 / 97.84 uA. Both currents fall 1-2.7 %, the
sink's more at the low edge, so the low-edge mismatch grows from +2.75 to +4.38 % and the
deviation (there, from 100 uA) from 3.78 to 6.39 %, while the middle of the window comes closer
(-1.07 to +0.09 %) and the high edge too (-3.11 to -2.22 %). At slow with high_rc the sink's
low-edge current falls to 87.19 uA (schematic 91.87): mismatch 7.13 -> 11.17 %. SG13G2's lv
diffusions carry no sheet resistance in the kit's Magic tech file, so its wiring moves the
currents by 0.2-0.5 % at typical (low edge +10.87 -> +11.11 %), 2.4 % on the sink's low edge
at slow with high_rc. The gate pins and the bulk (tap) pins keep their own nodes: moving them to
one node a net changed the SKY130 deviation by 0.4 point (the mirror gate nets carry the diode
current; the bulks sit at different points of the supply meshes, 0.47 % of current).

The amplifier (cp_amp, `--form short`), extracted figures before (C only, nominal at every
corner) and after: SKY130 typical gain 47.41 -> 47.30 dB, offset 0.806 -> 0.818 mV, A1/A2 phase
margins 70.9 / 65.2 -> 70.9 / 65.1 deg; slow 42.78 -> 42.37 dB, 71.8 / 63.4 -> 71.4 / 63.0
deg; fast 50.74 -> 50.70 dB. SG13G2 typical 48.08 -> 47.99 dB, 67.9 / 63.6 -> 67.9 / 64.0 deg;
slow 40.96 -> 40.63 dB. Its verdicts did not change.

Cost (each flow alone on 2 cores, `-j 2`, short form; timing.json `steps`):

| kit, block | extraction step, before (C, nominal) | after (R and C): nominal / high_rc / low_rc | extracted benches, CPU s before -> after | flow wall s before -> after |
|---|---|---|---|---|
| sky130 cp_core | 0.59 s | 1.51 / 1.65 / 1.58 s | 2.5 -> 54.7 | 9.2 -> 45.2 |
| sg13g2 cp_core | 0.35 s | 0.47 / 0.48 / 0.50 s | 4.1 -> 22.5 | 12.2 -> 25.9 |
| sky130 cp_amp | 0.76 s | 1.78 / 2.26 / 1.72 s | 49.6 -> 2209.6 | 97.1 -> 1580.4 |
| sg13g2 cp_amp | 0.67 s | 2.33 / 2.46 / 2.83 s | 30.9 -> 532.0 | 57.5 -> 357.8 |

The benches pay for it: every finger is its own device line once its source and drain are
their own nodes (cp_amp: 100 device lines against 28 merged ones), and the resistor network
adds a dense block to the matrix. The amplifier's DC bench (two 201-point DC sweeps at each of
seven common-mode points) is 1946 of the 2210 CPU seconds on SKY130.

