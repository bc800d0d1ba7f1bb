# Glasp

Glasp sizes, netlists, lays out and signs off a compact PLL phase-frequency detector and charge
pump on SKY130 (`sky130A`: nfet_01v8, pfet_01v8, cap_mim_m3_1, 1.8 V) and IHP SG13G2
(`ihp-sg13g2`: sg13_lv_nmos, sg13_lv_pmos, cap_cmim, 1.2 V) from one description.

The first block is `cp_core`, the pump's output stage with its bias (figure 3 of the UWB paper,
`../shared/refs/000_a6fcaaab03db27ee.txt` lines 54-59, without A1, A2 and the dummies).

## Two commands

```sh
make flow   # sets up the venv, runs the whole flow on both kits, prints the spec table
make test   # the tests: both flows, the fault campaign, the just-past cases; then the spec table
```

`.ci/run` installs what it uses (apt packages when missing, a venv in `.venv` for gdstk, PyYAML,
numpy and pytest) and runs `make test`. It needs no HOME. The EDA tools (ngspice 45, KLayout,
Magic, netgen) and the kits under `$PDK_ROOT` (default `/opt/pdk`) come with the machine image;
a missing one stops the run.

Every package the brief names was served: gdstk from PyPI, the tools from the machine image.
None was replaced.

## Commands

| command | what it does |
|---|---|
| `glasp flow --kit K --block cp_core [--out DIR] [--i-ua 100] [--window-v 0.3] [--l-nm L]` | sizing, netlists, benches, layout, DRC, LVS, own checks, extraction, benches on the extracted netlist; run folder `runs/K/cp_core/`. Bad sizing input stops with exit 2 and a message, leaving the last good run as it was |
| `glasp signoff --kit K --block cp_core --gds FILE [--sizing sizing.json]` | DRC, LVS and the own checks on any GDS (e.g. one edited by hand); exits non-zero on any error |
| `glasp check [--runs DIR]` | the spec table (value, limit, margin per kit, corner and row, schematic and extracted) and the ONE list of binding rows not yet met |
| `glasp faults --kit K` | the planted-fault campaign; exits non-zero unless every fault fails its gate |

Run them as `.venv/bin/python -m glasp.cli ...` or `.venv/bin/glasp ...`. On one core a flow
took 280 s (sky130) and 184 s (sg13g2); `make test` about 15 minutes. The last measured figures
are in `docs/cp_core.md`.

## Layout of the package

| folder | what |
|---|---|
| `glasp/kits/` | one YAML data file a kit: layer roles named by the kit's own `.lyp` entries (numbers read from it), rules in integer nm with deck rule IDs, devices, instance syntax, model libraries and corners, supply, window, sign-off decks |
| `glasp/devices/` | gdstk generators: MOS with fingers, tap guard ring, via stack, MIM |
| `glasp/cells/` | each cell's schematic and layout (`cp_core.py`) |
| `glasp/sizing/` | square-law sizing from measured operating points (no geometry) |
| `glasp/benches/` | ngspice decks: DC, Monte Carlo, charge cross-check |
| `glasp/signoff/` | one runner a tool (DRC, LVS, extraction, ring check, area), all returning `SignoffResult` |
| `spec/` | the spec table: binding rows, corners, extraction pairing |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself |

## summary.json

Each flow run writes `RUN/summary.json`:

| key | meaning |
|---|---|
| `kit`, `block` | what ran |
| `drc` | `{ "tool:deck": error count }` per deck, read from each deck's report |
| `lvs` | `{tool, verdict ("match" or "mismatch"), errors}` |
| `rings` | MOS devices without a closed tap ring of the right type (own check) |
| `area_um2`, `area_klayout_um2` | cell boundary area, and KLayout's own bounding box of the GDS |
| `netlists` | paths of the schematic (`schematic`), LVS (`lvs`) and extracted (`extracted`) netlists |
| `gds` | the GDS in the run folder |
| `sizes` | the sizes chosen (nm, fingers, uA) |
| `figures` | `{schematic|extracted: {corner: {row: value}}}` |
| `crosscheck` | per corner, the disagreements between the DC figures and the charge bench (empty = agree) |
| `bench_detail` | scalar detail of each bench (corner sections, supply, temperature used, charge figures) |
| `signoff` | every `SignoffResult` in full |
| `spec` | the checked spec rows |
| `tool_versions` | version line of glasp, ngspice, KLayout, Magic, netgen |
| `wall_s`, `passed` | wall time of the run, and whether every gate passed |

GDS, waveforms, logs and extraction output stay in the run folder and are never committed.
