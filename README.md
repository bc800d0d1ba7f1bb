# Glasp

Glasp sizes, netlists, lays out and signs off a compact PLL phase-frequency detector and charge
pump on SKY130 (`sky130A`: nfet_01v8, pfet_01v8, cap_mim_m3_1, 1.8 V) and IHP SG13G2
(`ihp-sg13g2`: sg13_lv_nmos, sg13_lv_pmos, cap_cmim, 1.2 V) from one description.

Blocks so far (the UWB synthesizer paper, *A 6.6 GHz Quadrature Frequency Synthesizer with -78 dBc
Reference Spur for UWB Application*, section 2.1, figure 3; `../shared/refs/INDEX.md` lists the
references):

| block | what | spec |
|---|---|---|
| `cp_core` | the pump's output stage with its bias, without A1, A2 and the dummies | `spec/cp_core.yaml` |
| `cp_amp` | the amplifier issue 6 drew for the pump: a rail-to-rail folded cascode (NMOS and PMOS pairs in weak inversion, so both kits' common mode is covered at every corner), cascode gates from stacked replicas, a MIM at the output; pins `VDD VSS IBIAS INP INN OUT`. Signed off with its layout; cp no longer instantiates it (issue 16 gives each role its own cell inside cp), and its drawn layout is one of the three the area model's factors are measured on | `spec/cp_amp.yaml` |
| `divider` | the programmable divider of section 2.4 (equation (6), figure 11): seven divide-by-2/3 cells from XSPICE gates and flip-flops between ADC/DAC bridges, dividing by 128 to 255; pins `VDD VSS IN OUT P0..P6`. Behavioural (issue 17, `docs/loop.md`): never drawn | `spec/divider.yaml` |
| `loop_beh` | the behavioural closed loop (section 2, figure 1): REF, the PFD with the reset delay on Up's reset path (section 2.2), the transistor-level `cp`, a third-order loop filter sized by code, the behavioural VCO with its 5-bit band word (section 2.3) and the divider; rows: lock from a cold start, the static offset against -dI delta / I. Behavioural (issue 17, `docs/loop.md`) | `spec/loop_beh.yaml` |
| `cp` | the regulated pump the requirement asks for, at schematic level (its layout is the pump-layout issue, #18): current steering into OUT or the idle node n2, a replica branch with the dummies Mn3/Mp3, A1 (n3 held at OUT through the PMOS gates), A2 (n2 held at OUT, class AB: it carries the steered current), A3 (the reference held at the sink's own VDS); one compact rail-to-rail folded cascode a role (A1 and A3 with a low-side input clamp for the floor rows, A2 with a class-AB output), a shared bias from a weak always-on device (outside every loop: no start-up circuit), Miller MIMs (issue 16, `docs/cp.md`); pins `VDD VSS IREF UP UPB DN DNB OUT`. It carries the requirement's pump rows; cp_core keeps them as information | `spec/cp.yaml` |

The spec's limits were frozen at milestone 1 (`docs/milestone1.md`: the hand analysis, the
reasons, and the table a test compares with the spec files). `glasp check` prints the requirement's
figure beside every limit.

A block is data: one module `glasp/cells/<block>.py` (pins, sizing, schematic, layout, benches,
cross-checks, planted faults; the contract is the docstring of `glasp/cells/__init__.py`) and
one spec file `spec/<block>.yaml`. Add its name to `BLOCKS` in `glasp/cells/__init__.py` and in
the Makefile; the flow, the fault campaign, `glasp check` and the tests take every block. A
behavioural block (`BEHAVIOURAL = True`: the control side's XSPICE models, `divider` and
`loop_beh`) has a netlist instead of a schematic, no layout, area or fault campaign (its planted
faults are copies its tests make); the Makefile lists it under `BEHAVIOURAL` too.

## Two commands

```sh
make flow   # sets up the venv, runs the whole flow of every block (BLOCKS) on both kits and every
            # block's fault campaign, then prints the spec table and the ONE unmet list
make test   # the tests: every block's flows (short form) and fault campaigns, the just-past cases;
            # then the campaigns, the spec table and the ONE unmet list
```

`make flow` runs the full form of every bench: every row at each of the five corners of
`spec/corners.yaml` it names, and the 200-sample Monte Carlo. `make test` (and so CI) runs the
short form (`spec/corners.yaml` `forms: short`) of every bench: every binding row of every block,
and every row with a `required` figure, at typical, slow and fast (where the row names them), the Monte Carlo rows with their own 40
fixed-seed samples, every other row at typical (and wherever its bench runs anyway); no cross
corner (slow N / fast P, fast N / slow P) and no 200-sample Monte Carlo. On the extracted view CI
measures the plain pump cp_core only (`extracted: [cp_core]`): the regulated pump's extracted
DC and charge benches on SKY130 took 4240 CPU-seconds at the three corners (`make test` at
f5baccc, 2026-12-19), more than CI's 60 minutes on 2 cores hold beside the rest; make flow
measures every row on both views, and every drawn block is extracted at CI's corners either
way. Every block's whole
fault campaign, each gate's just-past cases and the garbled-input tests run in CI. `glasp check`
on a short run puts each binding row it did not measure at some corner in the ONE unmet list
("not measured ... not run in the short form"), never as a pass, and lists beside it by row and
corner what the run did not measure or check ("not measured in these runs' form", "not checked
in these runs' form"): the unmet list of a CI run is never empty while the cross corners are
rows of the spec.

`.ci/run` installs what it uses (apt packages when missing, a venv in `.venv` for gdstk, KLayout's
Python module, PyYAML, numpy, pytest and pytest-xdist) and runs `make test`. It needs no HOME.
The EDA tools (ngspice 45, KLayout, Magic, netgen) and the kits under `$PDK_ROOT` (default
`/opt/pdk`) come with the machine image; a missing one stops the run.

Both commands use every core they may (`nproc`, which honours `taskset`): `make test` runs the
tests in that many pytest-xdist workers (a kit and block's flow and the tests that read it stay
on one worker), and each flow runs its independent steps in that many worker processes. `make flow
JOBS=1` runs a flow's steps one after the other.

Every package the requirement names was served: gdstk from PyPI, the tools from the machine image.
None was replaced.

## Commands

| command | what it does |
|---|---|
| `glasp flow --kit K [--block B] [--out DIR] [--i-ua 100] [--window-v 0.3] [--l-nm L] [--form full\|short] [-j N]` | sizing, netlists, benches, layout, DRC, LVS, own checks, extraction, benches on the extracted netlist of block B (default: the first of `BLOCKS`, cp_core); run folder `runs/K/B/`. The current and window reach the sizing and every bench; `--form short` runs CI's corners and rows only. Prints `sign-off PASS|FAIL|not run (...); cross-checks agree|DISAGREE (n); spec: N binding rows unmet (see glasp check)`; exit 0 when the run completed, its sign-off did not fail (passed, or not run for a block without a layout) and its cross-checks agree, 1 otherwise, 2 on bad input or a run that could not finish |
| `glasp flow --kit K --block cp [--mc-runs 200]` | the regulated pump, schematic only: the sizing measures the devices' gm/Id, sizes the mirrors for the Monte Carlo target with the least Pelgrom area, the switches for a drop of a 24th of the window, each amplifier's devices by gm/Id at their own currents (A1's pairs from its offset budget), solves the bias by measurement and brackets each loop's Miller capacitor with the loop bench (`sizing.md` in the run folder gives every equation); benches: DC with the complementary drive (mismatch, deviation, the idle node and both loops' tracking, the switch-sense check), Monte Carlo (40 samples, each with its own fixed seed, measured at the window's low edge, middle and high edge, one primed deck a sample and side, in parts of 10 samples that the flow spreads over its workers; the long one `--mc-runs`, 200 by default, in the full form only), charge (cross-checks the DC figures at the window's edges and middle, fixed charge), loop gain of A1, A2 and A3 broken at the amplifier's output from 1 Hz (A3 also with the reference's specified capacitance on IREF; a phase margin over 180 deg is a broken loop), a step of OUT (its overshoot cross-checks each loop's PM; A2's with the bias nodes held), the currents outside the window with their floor and upper bound and the sweep back into the window, start-up from a supply ramp, start-up from a discharged loop filter (and one charged to the rail), short pulses (the idle node's step, cross-checked against the charge bench's first 2 ns), a plain testbench (no hints, the simulator's defaults: does its operating point converge, is its sweep smooth). The area is the area model's estimate until the layout exists; the layout views are in the unmet list as "not drawn yet" |
| `glasp flow --kit K --block cp_amp` | the amplifier: the sizing measures gm/Id curves at every corner, picks the input pairs' density for a 0.1 V common-mode overlap at each corner, sizes the loads from the offset budget, sets the cascode replicas by measurement and the output MIM from the A2 loop-gain bench; benches: gain two ways at 7 common-mode points, follower offset, 40-run Monte Carlo, loop gain as A1 (the pump's measured load, `sizes.loads`) and as A2, a small step (its overshoot cross-checks the A2 phase margin) |
| `glasp signoff --kit K --gds FILE [--top NAME] [--netlist F \| --sizing sizing.json] [--out DIR]` | DRC, LVS and the own checks on any GDS (e.g. one edited by hand). The LVS reference is `--netlist` (a `.subckt` named like the top cell, its pins in the block's `PINS` order: a reference with two ports swapped fails LVS, since both tools match pins by name), else the cells built from `--sizing`, else from the block's committed default sizes: no earlier flow is needed |
| `glasp check [--runs DIR]` | the spec table of every block on every kit (value, limit, required, margin per block, kit, corner and row, schematic and extracted; one "not run" line for a block and kit without a run) and the ONE list of what is not met: binding rows that fail or are not measured (`block/row`, the worst failing entry named), every kit and block with no current summary (`block/kit: not run`: missing, or written under another spec or code), sign-off failed, cross-checks that disagree or a layout not drawn, the tests' listed misses, and every entry of `spec/requirements.yaml` not yet satisfied (`requirement ID: reason`, e.g. "not built", "layout not drawn", a failing row with its figure); then how many entries are satisfied and the stretch entries. The list is empty only when every entry is satisfied. A missing or garbled `spec/requirements.yaml` (or block spec) prints no list: one line `glasp: ...`, exit 2 |
| `glasp faults --kit K [--block B] [--out DIR]` | the planted-fault campaign of block B (default: the first of `BLOCKS`) with its controls, in `runs/K/faults/B/` (the block's own spec faults, then the layout faults the block's `FAULTS` data places: LVS on an open, a short, one device's W and L each side of the LVS tolerance and the reference's ports swapped, DRC on a spacing cut, the ring check on a removed guard ring, each with its control); writes `campaign.txt` and `campaign.json`; exits non-zero unless every fault fails its gate and every control passes |

Run them as `.venv/bin/python -m glasp.cli ...` or `.venv/bin/glasp ...`. Bad input (unknown kit
or block, a file that is no GDS or lacks the cell, `--out` at a regular file, sizing that cannot
settle, a corrupt summary) gives one line `glasp: ...` on stderr and exit 2.

Measured on 2 cores (each run pinned to its own pair with `taskset`, 2026-12-17; the figures of
earlier milestones are in `docs/cp_core.md` and `docs/milestone1.md`):

| what | before (commit 1d2764d) | after (issue 14) |
|---|---|---|
| `glasp flow --block cp`, full form, SKY130 | 1318 s | 856 s (at 73d3ac1) |
| `glasp flow --block cp`, full form, SG13G2 | 572 s | 642 s (at e7cfbb1; the priming solutions shared between workers came after) |
| `glasp flow --block cp --form short`, SKY130 / SG13G2 | - | 326 s / 303 s (before CI's form put the Monte Carlo and the charge bench at typical only) |
| `.ci/run`, fresh clone, empty HOME, `taskset -c 0,1` | 2624 s (issue 14's figure) | 1160 s at commit 45580e1 on an earlier machine of this kind; on this one 1508 s at e3739cb, then 1170 s at 80316d0 (920 passed, 106 fault rows caught, none missed; nothing else running): LVS extraction without capacitance, one parse a Monte Carlo ensemble, the charge bench at a 2 ns step, the pump's DC sweeps chained, the PEX netlist's parallel fingers merged, CI's Monte Carlo at 10 samples |

The SKY130 gain is the priming decks without gmin stepping (kit data `fast_op_options`) and one
Monte Carlo deck a sample for both sides; the split of the Monte Carlo over the workers changes
no figure (`tests/test_mc_split.py`) and matters where there are more workers than benches. The
figures of the full-form runs agree with those before to 1.8e-4 relative or better (the same
200-sample Monte Carlo, 1.1589 %).

Issue 15's benches took CI (`.ci/run`, fresh clone, empty HOME, `taskset -c 0,1`) to 1225 s at
3733b56 (2026-12-17). Then, each change measured: the filter bench one deck a copy, the step
bench at a 1 ns largest step, SG13G2's KLayout DRC in the deck's flat mode (0.64 x the time on
the amplifier, the same findings), the venv's own pip: 1195 s at fefaa4b; the charge and
start-up benches one deck a point: 1323 s at 14da15c, and 1320 s against fefaa4b's 1338 s in a
pair run at the same time on cores 0,1 and 4,5 (2580 against 2614 CPU-s): the host's load moved
CI by more than the change. With the pump's start-up, filter and floor benches left to
`make flow`: 1144 s at dba0b67, 1210 s and 1287 s at bfa3a9b (the same work varied by 12 % in
CPU time). CI's ceiling is 40 minutes on 2 cores (20 minutes was an aim), so those three
benches are back in CI's form: on 2026-12-18, in a pair run with other work on cores 2-7,
`make test` took 1142 s at 789ccc2 (without them, 1373 passed) and 1160 s at 52fc5fd (with
them, 1375 passed); at b870950 (with them and the Monte Carlo mean's cross-check), 992 s
(1404 passed, 106 fault rows caught, none missed) beside the two full-form cp flows on cores
4-7. The time goes mostly to the pump's operating points that fall back to ngspice's transient
one (`docs/cp.md`) and the fault campaigns.

Issue 24's form (every binding row at typical, slow and fast, the Monte Carlo rows with their
own 40 samples at the three corners) took CI (`.ci/run`, fresh clone, empty HOME, `taskset -c
0,1`, nothing else on those cores) to 1411 s at 8581115 (2026-12-18; 1649 passed, 112 fault rows
caught, none missed), against 1199 s at 43d10b2 in the old form (1426 passed). Each flow writes
every step's wall and CPU time to `timing.json` (`steps`, the largest CPU time first). The three
slowest benches of that run, by ngspice CPU time over their corners: SKY130 cp_amp's Monte Carlo
(164 s), SKY130 cp's Monte Carlo (163 s) and SKY130 cp's loop bench (150 s, of which 130 s at
the fast corner, where its operating point falls back to ngspice's transient one: a circuit
finding for the compact pump's loops, `docs/cp.md`).

Issue 17's control side (the divider's word bench, the behavioural loop's lock bench, the band
and planted-mismatch tests) took CI to 2472 s at de7e98a (41.2 minutes, over the ceiling: the
lock bench ran six parts a corner at 90 cycles, 487 + 871 s of CPU on the two kits), then to
2039 s at 8d07770 (34.0 minutes; 2026-12-18, `.ci/run`, fresh clone, empty HOME, `taskset -c
0,1`; 1768 passed, 112 fault rows caught, none missed), with the loop at 45 deg and 70 cycles,
both band words at typical and one at slow and fast (`docs/loop.md`). Its flows' CPU time in that
run: the lock bench 239 s (SKY130) and 418 s (SG13G2), the word bench 61 s each.

Issue 18's drawn pump (layout, DRC, LVS of the block and its four bench variants, the ring
check, R and C extraction at CI's three corners) and issue 29's gates took CI past its ceiling:
at 8fec364 `.ci/run` did not finish within the CI host's 7200 s, the regulated pump's extracted
benches being the cause (its SKY130 extracted DC and charge benches alone 4240 CPU-s in `make
test`; a transient on the reduced network took steps of a few ps until the PEX netlist asked for
ngspice's cshunt, glasp/signoff/extract.py). With the extracted view in CI's form for the plain
pump only (spec/corners.yaml), `.ci/run` took 2585 s at 8ab07bd (2026-12-19, fresh clone, empty
HOME, `taskset -c 6,7`, other work on the other cores for its first 18 minutes; 2117 passed, 2
failed: the plain pump's snapshot, re-taken at 152ecd0). The three slowest tests of the 6-worker
run before it: the regulated pump's flow behind test_a2_loop_is_cut_and_measured (1061 s SKY130,
502 s SG13G2) and SG13G2 cp_amp's fault campaign (450 s).

### Run folders
A flow is built in `<target>.new` beside its target and moved into place when it is complete and
its layout sign-off did not fail (passed, or not run for a block without a layout); the last
good run is not touched before that. A run whose sign-off failed stays in `<target>.failed`,
which the message names. Cross-checks that disagree do not hold a complete run back: its summary
lists them and `glasp check` puts them in the unmet list. Paths in summary.json are relative to the run
folder, and every ngspice deck and Magic script has a rerun script beside it (`<stem>.sh`, with
the environment it needs), so a run folder can be moved and its decks rerun by hand.
`summary.json` is the same whatever `-j` is (wall time and worker count are in `timing.json`).

## The requirement as data: spec/requirements.yaml

One entry a requirement of the product (the blocks the UWB synthesizer paper's sections 2.1-2.4
describe, the sign-off views of every block that must be laid out, the required rows at
typical, slow and fast on each kit, the five planted faults, the skew-stepping INL bench, the
divider's test over its 128 words), each with what satisfies it. `glasp/requirements.py` loads
and checks the file (an unknown kind, field, kit, corner or view, a missing field, a duplicate
id, or a block, row, bench or test that does not exist without `planned` is refused) and decides
each entry from what the project writes under the runs folder:

| kind | satisfied when |
|---|---|
| `block` | the block is in `BLOCKS` and its current summary on the kit has a drawn layout signed off, cross-checks that agree and every binding row met |
| `view` | the current summary shows each named view: `layout` drawn, `drc` every deck at 0, `lvs` match, `rings` 0, `extraction` an extracted netlist, `extracted` a figure for every binding row at its corners |
| `row` | the current summary meets the block's binding spec row at the named corners and views, measured (an estimated area never meets it) |
| `fault` | the block's campaign on the kit (`campaign.json` with the current fingerprints, under `RUNS/KIT/faults/BLOCK` or `RUNS/faults/KIT/BLOCK`) shows the fault row CAUGHT and every control caught |
| `bench` | the block has the bench and its current summary records it at the named corners and views |
| `test` | `RUNS/junit.xml` (pytest's report of the session) shows every case of the test passed, and no listed miss names it |
| `stretch` | decided as its `evidence` entry, printed after the list and never in it |

An entry for what is not built yet carries `planned` and reads "not built" until it exists.
Limits are never in this file: a `row` entry names the spec row that carries the limit.

## Layout of the package

| folder | what |
|---|---|
| `glasp/kits/` | one YAML data file a kit: layer roles named by the kit's own `.lyp` entries (numbers read from it), rules in integer nm with deck rule IDs, devices, instance syntax, model libraries and corners, supply, window, sign-off decks |
| `glasp/devices/` | gdstk generators: MOS with fingers (a finger narrower than a contact with its enclosure gets its diffusion widened around each source/drain contact, as the kit's own cell draws it), tap guard ring, via stack, MIM; `place.py` the two-row placer (rows, rings, a channel of tracks trimmed to their terminals and packed into shared rows by `channel.py`, any number of MIMs over the devices or beside them, pins), `stack.py` tiers of such blocks stacked vertically and joined by a spine of vertical trunks |
| `glasp/cells/` | one module a block (`cp_core.py`, `cp_amp.py`, `divider.py`, `loop_beh.py`), or a package once a block passes about 600 lines (`cp/`: `cell.py` the circuit, its sizing entry and area floorplan, `benches.py` the benches and cross-checks, `faults.py` the planted faults): pins, sizing entry, schematic, layout, benches, cross-checks, fault data; `BLOCKS` names them, `__init__.py` states the contract; `xspice/` the control side's XSPICE subcircuits (`control.spice`: the divider, the PFDs, the DAC stage) and the behavioural VCO's band table (`vco_bands.yaml`) |
| `glasp/faults.py` | planted layout faults as post-edits of the good layout (which devices and nets: the block's `FAULTS`), and the campaign |
| `glasp/jobs.py` | independent flow steps in worker processes; `Chunked`: a bench split into parts (the Monte Carlo's samples) |
| `glasp/requirements.py` | loads `spec/requirements.yaml` and decides each entry from the runs folder (`glasp check`) |
| `glasp/crosscheck.py` | the cross-check tolerances read from spec/, and the check that every cross-check a block declares ran |
| `glasp/sizing/` | sizing from measured operating points and gm/Id curves (no geometry), one module a block (`cp_core.py` with its report `cp_core_report.py`, `cp_amp.py`, `cp.py`, `loop_beh.py`: the loop filter from the classic charge-pump PLL equations and the loop's linear model); `area.py` the area model by device class (its factors `area_factors.yaml`, measured on the drawn blocks by `area_measure.py`); `defaults/` the sizes it gives at the default inputs |
| `glasp/benches/` | ngspice decks: DC, Monte Carlo, charge, the pump's loops, steps, floor, start-up, pulses and node capacitance (`pump.py`), start-up from a discharged filter (`filter.py`), the plain testbench (`plain.py`), the amplifier's benches (`amp.py`), the control side's library and readers (`xspice.py`), the divider's word bench (`words.py`), the behavioural loop (`loop.py`) |
| `glasp/signoff/` | one runner a tool (DRC, LVS, extraction, ring check, area), all returning `SignoffResult` |
| `spec/` | `corners.yaml` (the corners every block shares, with their extraction RC, and the run forms: `full`, CI's `short`), one spec a block (`cp_core.yaml`: binding rows with their required figure, frozen date and reason; the area row is the block's area budget; `crosschecks:` the block's cross-check tolerances with their reasons), `flow.yaml` (the flow's own cross-check tolerance) and `requirements.yaml` (the whole requirement, one entry a requirement); a block's `conditions:` are what it is specified to work into (cp: the reference's capacitance, the loop filter's capacitor), each with its reason; the frozen limits are listed in `docs/milestone1.md` and, for rows added after it, the block's datasheet (`docs/cp.md`, `docs/loop.md`) |
| `tests/` | pytest; `tests/conftest.py` holds the one flow run a kit and block the tests share (`flow_run(kit, block)`); `tests/cases/` is for inputs the project writes itself (the cp_core snapshot the refactored flow is compared with: a regression snapshot of the flow's own output, not an independent figure; a min-side test spec, a requirements case); `tests/misses.py` records a test case that fails today as a listed miss, which `glasp check` prints in the unmet list without failing CI |

## summary.json

Each flow run writes `RUN/summary.json`:

| key | meaning |
|---|---|
| `kit`, `block`, `inputs` | what ran, at which current (uA), window (V), forced L, long Monte Carlo samples and form (`full` or CI's `short`) |
| `fingerprints` | digests of spec/BLOCK.yaml with spec/corners.yaml and spec/flow.yaml, and of the package's sources: `glasp check` counts a summary written under others as "not run" |
| `drc` | `{ "tool:deck": error count }` per deck, read from each deck's report |
| `lvs` | `{tool, verdict ("match" or "mismatch"), errors}` |
| `rings` | MOS devices without a closed tap ring of the right type (own check) |
| `area_um2`, `area_klayout_um2` | cell boundary area, and KLayout's own bounding box of the GDS |
| `area_estimate` | the area model's footprint (glasp.sizing.area): method, inputs, factors and parts by device class; beside the drawn area (`vs_drawn`) where the block is drawn, with `fit` and `basis`: against cp_core's, cp_amp's and cp's layouts it is a fit, not a prediction (the factors were fitted on them; cp's stack of tiers is modelled as drawn: tiers at the facing rows' gap, the spine of trunks); for a block not drawn it is the area row's figure |
| `netlists`, `gds`, `png` | the schematic, LVS and extracted netlists (one per RC name: R and C, glasp/signoff/extract.py), the GDS and its picture (KLayout, glasp.signoff.render; null for a block not drawn), relative to the run folder |
| `extraction` | the RC name of each spec corner (spec/corners.yaml pairs slow with `high_rc`, fast with `low_rc`, the others with `nominal`), and the extraction settings Magic reported for each (style, options, how many nets its resistance extraction took) |
| `bench_netlists` | `{view: {bench: {corner: netlist}}}`: the netlist each bench was sent, relative to the run folder (an extracted bench's is the extraction of its corner's RC) |
| `sizes` | the sizes chosen (nm, fingers, uA) |
| `figures` | `{schematic|extracted: {corner: {row: value}}}` |
| `crosscheck` | the block's cross-checks (cp_core: `charge`, per view and corner the disagreements of the charge bench with the DC figures at the window's edges and middle, and `mc_vs_pelgrom`; cp's, one a figure, are the table "Each figure's second method" in `docs/cp.md`, with `charge_diff_pp` and `plain_vs_dc_pp` as information; `plain_vs_dc` gates), the flow's `area`, and `missing`: each cross-check the block declares (`CROSSCHECKS`) without a result where its bench ran; empty = agree. Tolerances: the `crosschecks:` section of each spec file and `spec/flow.yaml` |
| `seeds` | `{bench: {corner: seed}}` for each bench with a fixed seed (cp_core: `mc`), distinct between corners |
| `bench_detail` | each bench's record without its sweeps: what the simulator reported (supply, temperature, the model section's probe parameters), the operating point, the figures at the window points |
| `signoff` | every `SignoffResult` in full, with `cause` and `proof` (the cell found, the rules run: for KLayout each group or table the kit names with the rule categories the kit data records for it, devices and pins on each side, the reference's pin order against the block's `PINS`, the tool's exit code) |
| `spec`, `spec_unmet` | the checked spec rows, and the binding rows this kit does not meet |
| `signoff_state`, `signoff_passed` | `passed` (and true): DRC, LVS, the ring check and the area cross-check of the drawn layout passed; `failed` (false); `not run: layout not drawn yet ...` (false) for a block without a layout: nothing was signed off |
| `crosschecks_agree`, `crosscheck_disagreements` | whether every cross-check agrees, and each disagreement prefixed with its check, view and corner (`charge/schematic/slow: lo (0.3 V): ...`) |
| `tool_versions` | glasp, ngspice, KLayout, Magic, netgen |

GDS, waveforms, logs and extraction output stay in the run folder and are never committed.
