# cp: the regulated charge pump (datasheet)

The charge-averaging pump of the UWB synthesizer paper (section 2.1, figure 3): A1 makes the
up current track the down current through the replica node n3, A2 holds the idle node n2 at
OUT and carries the steered current, A3 holds the reference at the sink's own VDS, the dummies
Mn3/Mp3 sit in the replica. 100 uA, output window 0.3 V from either rail. Pins: VDD VSS IREF UP
UPB DN DNB OUT. The block is drawn at schematic level only (its layout is the pump-layout
issue); its rows and their limits are spec/cp.yaml, printed by `glasp report`. The figures
below name the run that made them.

## The circuit (issue 16)

`glasp/cells/cp/cell.py` describes it; the sizing (`glasp/sizing/cp.py`) writes every equation
with its numbers into the run's `sizing.md`.

- The pump, its replica and its reference are those of issue 7: the PMOS source MP1 steered by
  MP2/MP2B into OUT or n2, the NMOS sink MN1 by MN2/MN2B, the replica MP1R - MP3 - n3 - MN3 -
  MN1R, the reference MNRS - MNR. The mirrors keep their Pelgrom sizing (the Monte Carlo row at
  0.75 of its limit at the worst corner's gm/Id), now at an overdrive of 0.9 x the window (1.0
  before) and with switches dropping a 24th of the window (a 6th before): at the window's edges
  the mirrors sit further from triode, where A1's offset moves the mismatch most (SKY130 slow:
  0.14 %/mV at the low edge before, measured).
- One amplifier a role, each a compact rail-to-rail folded cascode (both input pairs in weak
  inversion, so that SKY130's 0.6-0.85 V gap between the pairs' ranges closes), every device
  sized by gm/Id at its own current from the kit's measured curves:

  | role | job | tail (bias units) | sources (x tail) | extras |
  |---|---|---|---|---|
  | A1 | holds n3 at OUT through VBP: its offset moves the mismatch at the window's edges | 2 | 1.5 | input pairs sized by a 4 mV (3 sigma) offset budget; the NMOS mirror 6 um long, in strong inversion, its drains held a saturation drop above ground; the low-side clamp |
  | A3 | holds the IREF pin at OUT through VBN: its offset moves only the deviation | 1 | 6 (slews the 5 pF of mirror gates at start-up) | its PMOS pair at A1's length and density; the low-side clamp |
  | A2 | holds n2 at OUT and sources or sinks the steered current | 2 | 2 | class-AB output: the folded cascode's output branch split by the NMOS diode MBT into the gates of MOP (push) and MON (pull), each sized for 1.5 x I |

  cp_amp, the amplifier issue 6 drew, stays a signed-off block of its own but cp no longer
  instantiates it: each role asks for something else (A1 an offset budget, A3 slew, A2 a
  class-AB output), and cp_amp's drawn layout is one of the two the area model's factors are
  measured on until the pump-layout issue draws these cells.
- The low-side clamp (A1 and A3): the PMOS pair's drains reach the mirror through cascodes of
  the pair's own size, the INN side's gated by VL (0.12 V), the INP side's by VSS. When OUT
  falls below VL the INN side starves, so A1 holds n3 and A3 holds the IREF pin at VL instead of
  following OUT to the rail: below the window the replica and the reference sit at one drain
  voltage, neither loop drives its gate to a rail, and the up current stays near IREF (the floor
  rows). Issue 15's clamp (MPK, MNK, MPI, MNI, MCL) is gone.
- The bias, shared by the three amplifiers and outside every regulation loop: the weak PMOS MPW
  (gate at VSS, always on) into the NMOS diode MBN (VBNB: the NMOS tails and the PMOS cascodes'
  gates, set so the folding nodes sit a source's saturation drop below the supply where the
  PMOS cascode's VGS leaves room); MBN2 into the PMOS diode MBP (VBPB: the sources and PMOS
  tails); MBC into the diode MBC1 over the triode device MBC2 (VBNC: the NMOS cascodes' gates,
  the mirror's drains a saturation drop above ground; VL: the clamp's gate). No start-up
  circuit: nothing biases an amplifier from a node one of them drives (issue 15's MNBI did). The
  bias unit current is 0.5 uA at typical and spreads about 3x over the corners (the weak
  device's length is solved by measurement, at most 18 um on SKY130: 20 um fails the ss
  section's parameter check).
- Compensation: MIM Miller capacitors only, each bracketed with the loop bench at the fast
  corner (the bias and every loop's gain highest there) to 65-70 deg: CM1 from VBP to n3 (A1),
  CM3 from VBN to the IREF pin (A3, with the reference's 1 pF on IREF), A2_CCP and A2_CCN from
  MOP's and MON's gates to n2. At the committed sizes: SKY130 CM1 1.46 pF, CM3 0.80 pF, A2's
  0.24 pF each; SG13G2 CM1 1.44 pF, CM3 1.18 pF, A2's 0.15 pF each. A1's and A3's are larger
  than the 0.3-0.4 pF a 6-device stand-in reached at mid-window and typical (issue 16): they
  hold 65 deg at the fast corner, at every window point, with the 1 pF on IREF, through two
  folded cascodes whose deep-weak-inversion cascodes (needed for the folding nodes' headroom on
  SKY130) add their own poles. No MOS capacitor: every Miller capacitor here has both plates on
  signal nodes whose voltages move across the window, so a MOS gate would not stay inverted. No
  MIM over the devices: on SKY130 the MIM's bottom plate is the riser metal, and no capacitor
  here has a rail for its bottom net. The layout issue is held to this: the MIMs in a cell of
  their own, beside the others.

## Conditions the pump is specified for

spec/cp.yaml `conditions:` (each with its reason there):

- IREF comes from a mirror output of the bias block over up to 1 mm of metal: the loop bench
  runs A3's loop with 1 pF on IREF and without it, and A3's phase-margin row takes the worse.
- The loop filter's main capacitor is 100 pF: the filter bench starts OUT at 0 V on it (and one
  copy at the supply), not held in the window.


## What a designer's plain testbench sees

The plain bench (glasp.benches.plain) drops the pump into a top-level testbench with ideal
supplies, an ideal reference with ordinary compliance, no nodesets and ngspice's default
tolerances. The block ships no hints in its netlist. Both kits, 5 corners x up on, down on,
both off: every operating point converges without the transient fallback
(`plain_op_fallbacks` 0), and every sweep lies within 0.012 % of IREF of its neighbours' line
(`plain_kink_pct`). Issue 15 found the cause of SKY130's fallbacks in the amplifiers' bias
taken from VBN, A3's own output; the bias now comes from a weak always-on device outside every
loop, so the block needs no start-up circuit.

## Area: the area model's estimate by part

The area model of the pump-benches issue (glasp.sizing.area, factors measured on the drawn
cp_core and cp_amp), on the floorplan `glasp/cells/cp/cell.py` states and the layout issue is
held to: the matched mirrors alone in the pump's own rows (two arrays), then the switches, the
bias with the start-up stacks, each amplifier and the MIMs as cells of their own, abutted.
`glasp.cells.cp.area_estimate` prints it (`by_part_um2`); um2, at the committed sizes:

| kit | mirrors | switches | bias | A1 | A2 | A3 | MIMs | total | issue 15's model of the previous design | limit |
|---|---|---|---|---|---|---|---|---|---|---|
| SKY130 | 2391 | 515 | 427 | 2823 | 1798 | 2138 | 2272 | 12365 | 19324 | 4000 |
| SG13G2 | 1812 | 487 | 533 | 1912 | 2248 | 2311 | 3128 | 12429 | 33582 | 4000 |

The estimate is 64 % (SKY130) and 37 % (SG13G2) of the previous design's under the same model,
and three times the area row's limit: `area_um2` stays in the unmet list, now an estimate over its
limit. Where the area goes, by the model's classes (SKY130 / SG13G2): matched arrays 4366 / 3405,
single devices 1877 / 2103, routing channels 2935 / 2701, MIM boxes 2243 / 3092, fill
943 / 1128. Three things set it:
- every amplifier cell pays the model's routing channel, one track per net each row drops
  (22-26 tracks, about 10 um high, along rows 30-60 um long): 500-700 um2 a cell before its
  devices. A rail-to-rail folded cascode has about 24 nets in both rows whatever its size;
- the mirrors' gate area is Pelgrom's (about 1060 um2 on SKY130, 550 on SG13G2) and stays;
- A1's offset reaches the mismatch through the mirrors' output conductance at the window's
  edges (0.14 %/mV at SKY130 slow, measured before the switches' drop was halved): its input
  pairs and its NMOS mirror are sized for that, and its Miller capacitor for 65 deg at the fast
  corner.
What would move it, for the layout issue: a placer that routes over the devices instead of in a
channel per net (the channels are a quarter of the estimate), and on SG13G2 the MIMs over the
devices (the kit allows it where the bottom plate is a rail, which a Miller capacitor's is not).

## Drawn and extracted (the pump-layout issue, in progress)

What was run, 2026-12-19: `glasp flow --kit sg13g2 --block cp --form short -j 4` on the tree of
commit f5baccc (351 s wall, 1050 s CPU); on SKY130 the same flow's extraction at nominal RC
and the DC bench on it (the bench run by hand on the extraction, not through the flow), and an
operating point of each extracted netlist at typical with UP on and OUT at mid-window.

| kit | drawn um2 (estimate) | Magic's resistors / nodes | reduced | devices | VDD droop | VSS rise | supply current |
|---|---|---|---|---|---|---|---|
| SKY130 | 16857 (17034) | 47633 / 30088 | 33880 / 1869 | 180 | 7.7 mV | 13.6 mV | 0.41 mA |
| SG13G2 | 12761 (12774) | 3131 / 2018 | 3030 / 512 | 199 | 20.4 mV | 35.6 mV | 0.79 mA |

The rails are the finding: every device's source sits on its own point of a resistive supply
mesh, and main and replica mirrors see different rail voltages. On SG13G2 the extracted
mismatch is 0.871 % at typical, 1.835 % at slow and 0.783 % at fast (schematic 0.009, 0.283,
0.013 %), deviation 1.572, 2.871 and 1.303 %: the mismatch row fails after extraction at slow.
On SKY130 the DC bench on the nominal extraction gave 0.271 % mismatch and 0.529 % deviation
at typical. What would move it: supply trunks strapped on the upper metals with the mirror
arrays' sources joined to them symmetrically, which the placer does not draw yet.

The extracted benches cost 3 to 10 times the schematic's (device fingers one a line, and each
rail's reduced network a clique of its terminals): on SKY130 one corner's nine extracted
benches took over 25 minutes of 3 workers, and in `make test` the extracted DC and charge
benches alone took 4240 CPU-seconds at the three corners. CI's form therefore leaves cp's
extracted view out (spec/corners.yaml `extracted: [cp_core]`); make flow measures every row.
Moving the body terminals onto one node of their rail (a way to shrink the cliques) was tried
and dropped: with the rails' drops above, it moved the pump's currents by 0.2 to 0.8 %.

## Sizing and bias figures (committed sizes)

- Bias unit current 0.5 uA at typical: SKY130's weak PMOS 0.42/18 um (0.605 uA, its longest
  model bin holding at every corner), SG13G2's 0.42/27.97 um (0.508 uA); VL 0.117 and 0.115 V.
- Gate area, every MOS: SKY130 2340 um2 (mirrors 1062), SG13G2 1866 um2 (mirrors 546).
- Monte Carlo design point unchanged (0.75 of the 2 % row at the worst corner's gm/Id): at the
  measured worst window point the row holds with 0.35 % (SKY130 slow, low edge, 1.645 %) and
  0.31 % (SG13G2 fast, low edge, 1.694 %) to spare; a looser point would leave less than the
  40-sample sigma's own spread (about 11 %, one sigma).

Runs: `glasp flow --kit K --block cp --form full -j 4 --out DIR` on the working tree of issue 16
(2026-12-18; SKY130 486 s, SG13G2 214 s on 4 cores each), the committed default sizes being
those runs' sizing.json. The tables below are those runs' summary.json.

## The rows, full form (each kit, 5 corners)

SKY130:

| row | limit | typical | slow | fast | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| mismatch_pct (%) | <= 1 | 0.0103 | 0.0420 | 0.0067 | 0.0136 | 0.0068 |
| deviation_pct (%) | <= 5 | 0.025 | 0.081 | 0.011 | 0.028 | 0.023 |
| mc_3sigma_pct (%) | <= 2 | 1.074 | 0.959 | 1.567 | - | - |
| mc_window_3sigma_pct (%) | <= 2 | 1.099 | 1.645 | 1.567 | - | - |
| pm_a1_deg (deg) | >= 60 | 72.9 | 73.6 | 66.4 | 72.5 | 73.3 |
| pm_a2_deg (deg) | >= 60 | 71.4 | 73.5 | 66.2 | 69.8 | 72.9 |
| pm_a3_deg (deg) | >= 60 | 74.6 | 75.0 | 67.0 | 74.0 | 75.1 |
| idle_err_mv (mV) | <= 50 | 0.57 | 0.15 | 0.56 | 0.69 | 0.44 |
| iup_below_min_pct (%) | >= 50 | 98.4 | 98.1 | 99.0 | 98.4 | 98.3 |
| idn_above_min_pct (%) | >= 50 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| iup_below_max_pct (%) | <= 200 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| idn_above_max_pct (%) | <= 200 | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 |
| startup_err_pct (%) | <= 0.1 | 1.9e-04 | 0.00687 | 5.0e-05 | - | - |
| floor_return_err_pct (%) | <= 0.1 | 1.8e-05 | 6.7e-07 | 5.9e-08 | 2.0e-05 | 1.8e-05 |
| startup_filter_err_pct (%) | <= 0.1 | 4.8e-06 | 5.9e-06 | 4.8e-06 | 4.5e-06 | 5.4e-06 |
| plain_op_fallbacks (states) | <= 0 | 0 | 0 | 0 | 0 | 0 |
| plain_kink_pct (%) | <= 0.1 | 0.0092 | 0.0118 | 0.0031 | 0.0078 | 0.0047 |
| a1_track_mv (mV) | <= 5 | 0.35 | 0.47 | 0.45 | 0.46 | 0.24 |
| a3_track_mv (mV) | <= 5 | 0.86 | 0.92 | 0.74 | 0.94 | 0.81 |
| q_fixed_max_fc (fC) | <= 50 | 32.2 | 96.4 | 6.0 | 28.7 | 36.2 |
| idle_step_mv (mV) | <= 150 | 146.9 | 123.5 | 100.4 | 147.5 | 146.6 |
| mc_long_3sigma_pct (%) | <= 2 | 1.162 | - | - | - | - |

Monte Carlo 3 sigma at the low edge / middle / high edge (%, 40 samples): typical: 1.099 / 1.074 / 1.052; slow: 1.645 / 0.959 / 1.056; fast: 1.560 / 1.567 / 1.531.

Area estimate 12364.5 um2 by part: {'A1': 2822.7, 'A2': 1798.3, 'A3': 2138.1, 'bias': 427.3, 'caps': 2272.3, 'mirrors': 2390.5, 'switches': 515.3}

SG13G2:

| row | limit | typical | slow | fast | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| mismatch_pct (%) | <= 1 | 0.0142 | 0.1227 | 0.0135 | 0.0145 | 0.0143 |
| deviation_pct (%) | <= 5 | 0.019 | 0.341 | 0.157 | 0.020 | 0.031 |
| mc_3sigma_pct (%) | <= 2 | 1.410 | 0.991 | 1.685 | - | - |
| mc_window_3sigma_pct (%) | <= 2 | 1.410 | 0.991 | 1.694 | - | - |
| pm_a1_deg (deg) | >= 60 | 74.2 | 77.9 | 68.8 | 73.1 | 75.2 |
| pm_a2_deg (deg) | >= 60 | 66.9 | 69.5 | 65.1 | 66.1 | 67.8 |
| pm_a3_deg (deg) | >= 60 | 75.4 | 79.8 | 69.5 | 74.8 | 76.0 |
| idle_err_mv (mV) | <= 50 | 0.39 | 1.90 | 0.91 | 0.41 | 0.41 |
| iup_below_min_pct (%) | >= 50 | 97.8 | 87.1 | 100.0 | 97.6 | 98.9 |
| idn_above_min_pct (%) | >= 50 | 99.9 | 100.0 | 99.6 | 99.9 | 99.8 |
| iup_below_max_pct (%) | <= 200 | 100.0 | 99.8 | 104.1 | 100.0 | 100.2 |
| idn_above_max_pct (%) | <= 200 | 100.0 | 100.0 | 99.8 | 100.0 | 100.0 |
| startup_err_pct (%) | <= 0.1 | 2.2e-06 | 9.9e-06 | 1.1e-06 | - | - |
| floor_return_err_pct (%) | <= 0.1 | 3.0e-08 | 1.3e-04 | 5.0e-07 | 2.7e-08 | 6.3e-08 |
| startup_filter_err_pct (%) | <= 0.1 | 1.1e-06 | 1.3e-05 | 1.9e-07 | 1.2e-06 | 1.0e-06 |
| plain_op_fallbacks (states) | <= 0 | 0 | 0 | 0 | 0 | 0 |
| plain_kink_pct (%) | <= 0.1 | 0.0007 | 0.0058 | 0.0015 | 0.0008 | 0.0006 |
| a1_track_mv (mV) | <= 5 | 0.55 | 1.55 | 1.32 | 0.54 | 0.62 |
| a3_track_mv (mV) | <= 5 | 0.71 | 4.49 | 9.06 | 0.73 | 3.35 |
| q_fixed_max_fc (fC) | <= 50 | 0.4 | 3.5 | 0.8 | 0.5 | 0.5 |
| idle_step_mv (mV) | <= 150 | 18.9 | 23.7 | 10.9 | 20.9 | 17.4 |
| mc_long_3sigma_pct (%) | <= 2 | 1.448 | - | - | - | - |

Monte Carlo 3 sigma at the low edge / middle / high edge (%, 40 samples): typical: 1.410 / 1.410 / 1.376; slow: 0.984 / 0.991 / 0.972; fast: 1.694 / 1.685 / 1.647.

Area estimate 12429.4 um2 by part: {'A1': 1911.6, 'A2': 2248.1, 'A3': 2310.5, 'bias': 532.7, 'caps': 3128.1, 'mirrors': 1811.9, 'switches': 486.5}

The 200-sample Monte Carlo at typical (make flow only), low edge / middle / high edge: SKY130
1.176 / 1.162 / 1.148 %, SG13G2 1.434 / 1.448 / 1.465 %. Every binding row is met at every
corner it names on both kits but the area (an estimate, above); `q_fixed_max_fc` (50 fC) and
the issue's aims for the idle step (50 mV in a 2 ns pulse) and the fixed charge are met on
SG13G2 (at most 24 mV and 3.5 fC) and not on SKY130 (100-148 mV, up to 96 fC at slow): on
SKY130 the idle node's step in the first 2 ns is set by its capacitance before A2's output
stage turns, and A2 takes the up pulse's current at the low edge from a node that has dropped.

Cross-checks that disagree (each in the unmet list; no tolerance moved):
- the charge bench against DC at SKY130's low edge (typical, slow and the cross corners: 0.06 to
  0.11 percentage point against 0.05): the idle node's drop during the long up pulse kicks VBN
  through the sink's gate-drain capacitance (the sink is in triode there);
- the floor against the filter bench below the window (both kits): a discharged filter sees
  the pump's current while the loops still settle after the supply ramp (SKY130 slow: 25-41 uA
  in the transient against 98 uA DC; SG13G2: up to 125 % of the DC figure);
- the settled idle state after the ramp against the DC idle sweep (SKY130, typical and slow:
  the loops have not settled within the bench's 4 us at slow; sub-millivolt at typical);
- SG13G2: A2's phase margin at fast from its step's overshoot (50 deg) against AC (65 deg), and
  the Monte Carlo against Pelgrom at the fast corner (ratio 1.40-1.41 against 1.4).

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
| pm_a1_deg, pm_a2_deg, pm_a3_deg | each loop's step overshoot (`pm`, 10 deg; A2's with the bias nodes held, A3's with the reference's capacitance): each amplifier's phase margin against its step response |
| idle_err_mv, a1_track_mv, a3_track_mv | the settled idle state after the start-up bench's supply ramp against the DC bench's idle sweep (`idle_tran`) |
| iup_below_min_pct, idn_above_min_pct, iup_below_max_pct, idn_above_max_pct | the filter bench's capacitor current outside the window against the floor sweep at the same voltages (`floor_vs_filter`, 10 %) |
| startup_err_pct | recomputed against the DC bench's up current in place of the fresh operating point (`startup_dc`, 0.01 pp) |
| idle_step_mv | the idle node's largest distance from OUT in the first 2 ns of the charge bench's long pulses at mid-window against the pulse bench's within its 2 ns pulses (`idle_step_vs_charge`, 25 % of the charge bench's figure). The row's figure runs on past the pulse (the switches turning back kick n2 again); where its largest value falls there, this check does not reach it. Issue 15 checked the step against I x T / C with the node's small-signal capacitance: A2's class-AB output stage now answers within the pulse (its Miller capacitors turn MOP and MON at once), so the step is a fraction of that model and the check was replaced |
| q_fixed_max_fc | **unchecked**: the intercept of the charge-against-width line; no other bench measures the charge a pulse carries beyond its width (the idle step sees the idle node only). Information, not binding |
| floor_return_err_pct, startup_filter_err_pct | **unchecked** as figures: each compares two states of the same netlist (the way back against the way out; the filter's end against a fresh operating point), so it is itself a consistency check of the regulation; the floor sweep it starts from is checked by the filter bench |
| plain_op_fallbacks, plain_kink_pct | the rows themselves are **unchecked**: counts of the simulator's own fallbacks and the sweep's distance from its neighbours' line. The plain bench's currents are checked against the DC bench's (`plain_vs_dc`, a tenth of the mismatch row's limit, 0.1 % of the pump current): each state's sweep at every in-window point and its op at mid-window, so a plain operating point that converges into another state (a dead pump) fails; at all 5 corners the two agree within 0.0039 uA (SG13G2 slow; SKY130 0.0034 uA, typical). Its mismatch and deviation less the DC bench's are printed beside it (`plain_vs_dc_pp`, information) |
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
