# cp: the regulated charge pump (datasheet)

The charge-averaging pump of the UWB synthesizer paper (section 2.1, figure 3): A1 makes the
up current track the down current through the replica node n3, A2 holds the idle node n2 at
OUT, A3 holds the reference at the sink's own VDS, the dummies Mn3/Mp3 sit in the replica.
100 uA, output window 0.3 V from either rail. Pins: VDD VSS IREF UP UPB DN DNB OUT. The block
is drawn at schematic level only (its layout is the pump-layout issue); its rows and their
limits are spec/cp.yaml, printed by `glasp report`. The figures below name the run that made
them.

## Conditions the pump is specified for

spec/cp.yaml `conditions:` (each with its reason there):

- IREF comes from a mirror output of the bias block over up to 1 mm of metal: the loop bench
  runs A3's loop with 1 pF on IREF and without it, and A3's phase-margin row takes the worse.
- The loop filter's main capacitor is 100 pF: the filter bench starts OUT at 0 V on it (and one
  copy at the supply), not held in the window.

## What a designer's plain testbench sees

The plain bench (glasp.benches.plain) drops the pump into a top-level testbench with ideal
supplies, an ideal reference with ordinary compliance, no nodesets and ngspice's default
tolerances. The block ships no hints in its netlist.

- SG13G2: every operating point (5 corners x up on, down on, both off) converges by gmin
  stepping; the sweeps are smooth within 0.004 % of IREF; mismatch and deviation agree with the
  project's DC bench within 0.0024 percentage point.
- SKY130: every operating point falls back to ngspice's transient operating point, whose result
  Newton does not refine (up to 0.68 % of IREF off the converged sweep); at slow and fast the
  sweep's first point comes back unrefined and the sweep kinks by 0.91 % and 1.38 % of IREF at
  the window's low edge. Rows `plain_op_fallbacks` and `plain_kink_pct` fail there: the
  compact-pump issue inherits them as unmet.

What makes the solution ill-conditioned: the three amplifiers take their bias from VBN, A3's own
output (MNBI, gate VBN, feeds the bias diode MPBD; MPB1..3 copy it into each IBIAS). That is a
positive-feedback bias loop around A3 with more than one DC solution (a dead state with VBN at
4 mV on SKY130 fast once the start-up devices are removed; a starved state where A1 and A3 do
not regulate on SG13G2). The start-up devices rule those out at DC, but gmin and source
stepping fail while crossing the start-up's hand-over; only the transient operating point gets
through. With MNBI's gate on a fixed source at its nominal VBN (nothing else changed) all 15
SKY130 corner-states converge by gmin stepping and the kinks vanish; removing the clamp, MCL
alone, or holding A2's loop changed nothing. The compact pump must not bias its amplifiers from
a node one of them drives: a current from outside every regulation loop (a second output of the
bias block that supplies IREF) does not have this loop.

The project's own primed benches meet the same trouble in their operating points (read from
the decks' logs of a CI run at commit 14da15c, 2026-12-17, both kits at typical): on SKY130 the
fresh operating points of the start-up and filter benches and the floor's priming fall back to
the transient one (5-7 s each); on SG13G2 the up state's DC sweep loses Newton at 0.835 V,
inside the window, and falls back to the transient operating point there, and the charge
bench's priming and the start-up bench's fresh operating point at the window's high edge
(0.875-0.9 V) fail dynamic gmin, true gmin and source stepping before the transient one gets
through (about 20 s each). This is most of
what the start-up, filter and floor benches cost. CI's short form left them to `make flow`
from dba0b67 to meet a 20-minute aim; under CI's 40-minute ceiling it runs them again at
typical (`spec/corners.yaml`).

The filter bench shows a second symptom of the amplifiers' loops outside the window: with OUT
at 0 V on the filter's 100 pF and both sides off, VBP rings while A3 slews, 1.5 to 3.5 us
after the supply ramp (SG13G2 typical: periods of 12 to 35 ns, up to 49 mV peak to peak within
20 ns; SKY130 typical: excursions of 100 to 170 mV about 200 ns apart). A1's loop is not
stable in that state. The compact-pump issue inherits both findings.

Measured with `glasp.cells.cp.BENCHES["plain"]` at each corner on the committed default sizes
(2026-12-17, the working tree of issue 15 on commit e3739cb; the figures agree with the
full-form run below), and single `op` decks on copies of the schematic netlist with one change
each for the cause.

## The issue 15 rows, full form (each kit, 5 corners)

Run: `glasp flow --kit K --block cp --form full -j 2 --out /work/runs/full16/K` at commit
dba0b67 (2026-12-18, each kit pinned to 2 cores beside a CI run; SKY130 1360 s, SG13G2 904 s),
every bench at every corner its rows name in one run. Re-run the same way (default run folder)
at 52fc5fd and at b870950 (2026-12-18; at b870950 SKY130 1063 s, SG13G2 686 s): every figure
below the same to the last digit of summary.json. At b870950 the Monte Carlo's mean agrees with
the DC bench's nominal mismatch at every point and corner (`mc_mean_vs_dc`; the largest gap
1.7 standard errors, SKY130 typical and fast, low edge), and the 200-sample run agrees with
Pelgrom at each point (SKY130 typical 1.389 / 1.159 / 1.142 % against 1.242 %; SG13G2 1.442 /
1.495 / 1.516 % against 1.199 %). The figures agree with the earlier run
on the working tree of issue 15 on top of dcf4f3e (2026-12-17) to the digits shown, but the
filter bench's errors (each now from a deck of its own copy: 4.7e-09 to 7.5e-09 % on SG13G2
against 3.6e-09 to 1.0e-08 %); the step bench now runs at a 1 ns largest step (its PMs from
overshoot within 0.5 deg of 0.5 ns). A figure "none": no phase margin (A2's loop gain stays
below 1 at the window's edges at slow, both kits: A2's loop has no crossing there, so the row
is unmet, never a pass).

SKY130:

| row | limit | typical | slow | fast | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| mc_window_3sigma_pct (%) | <= 2 | 1.397 | 2.013 | 1.554 | - | - |
| mc_3sigma_pct (%) | <= 2 | 1.072 | 0.955 | 1.554 | - | - |
| pm_a1_deg (deg) | >= 60 | 70.6 | 75.0 | 67.4 | 71.5 | 70.6 |
| pm_a2_deg (deg) | >= 60 | 69.7 | none | 69.7 | 68.5 | 70.8 |
| pm_a3_deg (deg) | >= 60 | 69.9 | 91.9 | 63.9 | 74.8 | 68.7 |
| iup_below_max_pct (%) | <= 200 | 539 | 339 | 870 | 570 | 488 |
| idn_above_max_pct (%) | <= 200 | 100.00 | 100.00 | 100.00 | 100.00 | 100.00 |
| floor_return_err_pct (%) | <= 0.1 | 3.8e-06 | 1.4e-05 | 1.0e-05 | 1.2e-06 | 3.3e-06 |
| startup_filter_err_pct (%) | <= 0.1 | 2.1e-06 | 1.9e-06 | 2.2e-06 | 2.0e-06 | 2.1e-06 |
| plain_op_fallbacks (states) | <= 0 | 3 | 3 | 3 | 3 | 3 |
| plain_kink_pct (%) | <= 0.1 | 0.0056 | 0.9123 | 1.3842 | 0.0044 | 0.0041 |

Monte Carlo 3 sigma at the low edge / middle / high edge (%, 40 samples): fast: 1.503 / 1.554 / 1.463; slow: 2.013 / 0.955 / 1.160; typical: 1.397 / 1.072 / 1.109.
A3's phase margin without / with 1 pF on IREF (deg): fast: 68.0 / 63.9; fast_n_slow_p: 72.5 / 68.7; slow: 94.3 / 91.9; slow_n_fast_p: 80.0 / 74.8; typical: 74.4 / 69.9.

SG13G2:

| row | limit | typical | slow | fast | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| mc_window_3sigma_pct (%) | <= 2 | 1.455 | 1.830 | 1.692 | - | - |
| mc_3sigma_pct (%) | <= 2 | 1.429 | 1.221 | 1.660 | - | - |
| pm_a1_deg (deg) | >= 60 | 76.8 | 77.8 | 75.4 | 78.4 | 75.7 |
| pm_a2_deg (deg) | >= 60 | 71.6 | none | 70.3 | 71.7 | 71.7 |
| pm_a3_deg (deg) | >= 60 | 70.4 | 74.8 | 66.9 | 71.1 | 69.8 |
| iup_below_max_pct (%) | <= 200 | 464 | 245 | 787 | 485 | 441 |
| idn_above_max_pct (%) | <= 200 | 100.00 | 99.99 | 100.00 | 100.00 | 100.00 |
| floor_return_err_pct (%) | <= 0.1 | 1.4e-08 | 2.1e-07 | 8.9e-09 | 9.5e-09 | 8.2e-09 |
| startup_filter_err_pct (%) | <= 0.1 | 5.0e-09 | 7.5e-09 | 6.5e-09 | 4.7e-09 | 5.6e-09 |
| plain_op_fallbacks (states) | <= 0 | 0 | 0 | 0 | 0 | 0 |
| plain_kink_pct (%) | <= 0.1 | 0.0031 | 0.0035 | 0.0004 | 0.0036 | 0.0028 |

Monte Carlo 3 sigma at the low edge / middle / high edge (%, 40 samples): fast: 1.692 / 1.660 / 1.676; slow: 1.830 / 1.221 / 1.599; typical: 1.455 / 1.429 / 1.447.
A3's phase margin without / with 1 pF on IREF (deg): fast: 70.3 / 66.9; fast_n_slow_p: 72.9 / 69.8; slow: 78.3 / 74.8; slow_n_fast_p: 74.3 / 71.1; typical: 73.5 / 70.4.

What fails today (the compact-pump issue inherits each; no limit moved):
- `iup_below_max_pct` at every corner on both kits (2.4 to 8.7 times the pump current below
  the window): below about 0.19 V the reference device loses its VDS, A3 raises VBN towards
  the supply, A1 pulls VBP down through the replica and the clamp's VBN side trips it; nothing
  then limits the up current. The way back into the window retraces the way out
  (`floor_return_err_pct` <= 1.4e-5 %).
- `mc_window_3sigma_pct` at SKY130 slow: 2.013 % at the window's low edge (1.0 % mid-window).
- `pm_a2_deg` at slow on both kits: no crossing at the window's edges (A2's loop gain at 1 Hz
  -7 to +18 dB there against 19-42 dB mid-window: the idle branch's sink or source near its
  edge loads n2).
- `plain_op_fallbacks` on SKY130 at every corner, `plain_kink_pct` on SKY130 at slow and fast
  (the section above).
- Cross-checks that disagree: the Monte Carlo against Pelgrom at the low edge (SKY130 slow
  x1.62, SG13G2 slow x1.53, fast x1.41): the sizing's single typical prediction does not model
  the sink near triode at the edge; the floor against the filter bench, the least up current
  below the window at every corner run: a discharged filter sees the pump's below-window state
  (several times I) until OUT reaches the window, while the DC floor's least sits at the edge
  (about I); the charge bench at the window's edges (known since issue 14).
- The area model: cp 19324 um2 (SKY130) and 33582 um2 (SG13G2) against the area row's
  4000 um2 (the previous estimate 6338 and 8432).

## Each figure's second method

Every figure the pump reports, and what checks it from another analysis (its cross-check in
`summary.json` `crosscheck`, tolerance in spec/cp.yaml `crosschecks:`). A disagreement goes to
the unmet list; a figure with no second method says so here, with the reason.

| figure | second method (cross-check) |
|---|---|
| mismatch_pct, deviation_pct | the charge bench's currents at the window's low edge, middle and high edge against the DC bench's (`charge`: 1 % a current, 0.05 pp the signed mismatch) |
| mc_3sigma_pct, mc_window_3sigma_pct (and each point's 3 sigma) | the sizing's Pelgrom estimate (kit Avt, drawn areas, no simulation) at each window point and corner (`mc_vs_pelgrom`, a factor 1.4 either way); the recomputation from the samples' raw files (`mc_window_raw`) reads the same data, so it checks the bookkeeping only |
| mc_abs_mean_plus_3sigma_pct, mc_window_abs_mean_plus_3sigma_pct | the 3 sigma as above; the mean at each point against the DC bench's nominal signed mismatch at the same corner (`mc_mean_vs_dc`, 4 standard errors of the mean). The mean is checked to its sampling error only (0.05-0.11 pp for 40 samples): the nominal mismatch is below that at every point but SG13G2 slow's edges (0.49 and 0.51 %), so only there would a factor of 2 or a swapped sign in the mean alone show |
| mc_long_3sigma_pct (200 samples, make flow) | Pelgrom at each point (`mc_long_vs_pelgrom`) and its mean against DC (`mc_long_mean_vs_dc`) |
| area_over_pelgrom | **unchecked**: it divides the sizing's mirror gate area by the Pelgrom least area for the Monte Carlo's own 3 sigma, so it is arithmetic on two figures that are each checked (the 3 sigma above; the gate area by LVS once the pump is drawn) and no other analysis gives the ratio |
| pm_a1_deg, pm_a2_deg, pm_a3_deg | each loop's step overshoot (`pm`, 10 deg; A2's with the bias nodes held, A3's with the reference's capacitance) |
| idle_err_mv, a1_track_mv, a3_track_mv | the settled idle state after the start-up bench's supply ramp against the DC bench's idle sweep (`idle_tran`) |
| iup_below_min_pct, idn_above_min_pct, iup_below_max_pct, idn_above_max_pct | the filter bench's capacitor current outside the window against the floor sweep at the same voltages (`floor_vs_filter`, 10 %) |
| startup_err_pct | recomputed against the DC bench's up current in place of the fresh operating point (`startup_dc`, 0.01 pp) |
| idle_step_mv | I x T / C with the idle node's small-signal capacitance from its own AC bench (`idle_step_cap`, a factor 1.25) |
| q_fixed_max_fc | **unchecked**: the intercept of the charge-against-width line; no other bench measures the charge a pulse carries beyond its width (the idle step sees the idle node only). Information, not binding |
| floor_return_err_pct, startup_filter_err_pct | **unchecked** as figures: each compares two states of the same netlist (the way back against the way out; the filter's end against a fresh operating point), so it is itself a consistency check of the regulation; the floor sweep it starts from is checked by the filter bench |
| plain_op_fallbacks, plain_kink_pct | **unchecked**: counts of the simulator's own fallbacks and the sweep's distance from its neighbours' line; the plain bench's mismatch and deviation are compared with the DC bench's (`plain_vs_dc_pp`, information today: the gates-repair issue makes it gate) |
| switch-sense | inside the DC bench: the switched-on side delivers at least half the current its own way |

## Frozen limits added after milestone 1

The rows added by issue 15, each frozen when it was added. `tests/test_spec.py` parses this
table with the milestone's (docs/milestone1.md) and compares both with spec/cp.yaml.

| block | row | limit | unit | side | required | frozen | reason |
|---|---|---|---|---|---|---|---|
| cp | mc_window_3sigma_pct | 2.0 | % | max | 2.0 | 2026-12-17 | the requirement's 40-run Monte Carlo row (3 sigma <= 2 %) holds over the output window, not at its middle alone: taken at the worst of the window's edges and middle (issue 15); docs/cp.md |
| cp | pm_a2_deg | 60.0 | deg | min | - | 2026-12-17 | derived at issue 15: the idle node n2 follows OUT after a step with <= 9 % overshoot, so that A2 holds it at OUT between pulses (the idle-error row) without ringing; docs/cp.md |
| cp | iup_below_max_pct | 200.0 | % | max | - | 2026-12-17 | set at issue 15: the supply line and the loop filter's zero resistor are budgeted for twice the pump current, so a discharged filter must draw no more than that; docs/cp.md |
| cp | idn_above_max_pct | 200.0 | % | max | - | 2026-12-17 | set at issue 15: the ground line and the loop filter's zero resistor are budgeted for twice the pump current, so a filter charged to the rail must draw no more than that; docs/cp.md |
| cp | floor_return_err_pct | 0.1 | % | max | - | 2026-12-17 | set at issue 15: no stuck state after leaving the window; back inside it the regulated currents are those of the way out, within the start-up row's 0.1 %; docs/cp.md |
| cp | startup_filter_err_pct | 0.1 | % | max | - | 2026-12-17 | set at issue 15: a discharged or rail-charged loop filter leaves no stuck state; the pump charges it into the window and regulates there as from a fresh operating point, within the start-up row's 0.1 %; docs/cp.md |
| cp | plain_op_fallbacks | 0 | states | max | - | 2026-12-17 | set at issue 15: a designer's top-level bench with no hints must find the operating point without the transient fallback (whose result Newton does not refine), or the block must ship its hints inside its netlist and say so in its datasheet; docs/cp.md |
| cp | plain_kink_pct | 0.1 | % | max | - | 2026-12-17 | set at issue 15: a tenth of the mismatch row (1 %), so that a jump cannot hide inside it; a converged sweep at ngspice's default tolerances lies within 0.004 % of IREF of that line on SG13G2 at all 5 corners (measured), 25 times below it; docs/cp.md |
