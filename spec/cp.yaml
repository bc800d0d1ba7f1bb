# Glasp spec for block cp: the regulated charge pump of the UWB paper's figure 3 (A1 tracking,
# A2 holding the idle node, A3 holding the reference at the sink's VDS, dummies Mn3/Mp3), 100 uA,
# output window 0.3 V from either rail. The requirement's rows belong to this block.
#
# Fields as in spec/cp_core.yaml (limit, side, unit, measured, corners, binding, required, frozen,
# reason, bench, views, pending). `bench` names a bench of glasp.cells.cp.BENCHES. The layout
# is not drawn yet (issue 9): the extracted view is not measured and the area is an estimate,
# both in the unmet list (glasp check).
block: cp
views: [schematic, extracted]

rows:
  mismatch_pct:
    bench: dc
    limit: 1.0
    side: max
    unit: "%"
    measured: >-
      DC bench (glasp.benches.dc, complementary drive): OUT held by an ideal source and swept
      across [window, supply - window] at the corner's supply; up on (UP high, UPB low, DN low,
      DNB high), then down on; max over the window of |Iup - Idn| / ((Iup + Idn) / 2).
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: 1.0
    frozen: "2026-12-17"
    reason: "kept: A1 and A3 regulate both currents; the amplifiers' offsets times the slopes stay below 0.5 %; docs/milestone1.md"

  deviation_pct:
    bench: dc
    limit: 5.0
    side: max
    unit: "%"
    measured: >-
      DC bench, same sweeps: max over the window and over both currents of |I - IREF| / IREF.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: 5.0
    frozen: "2026-12-17"
    reason: "kept: A3 holds the reference at the sink's own VDS at every OUT; docs/milestone1.md"

  mc_3sigma_pct:
    bench: mc
    limit: 2.0
    side: max
    unit: "%"
    measured: >-
      Monte Carlo bench (glasp.benches.mc): 40 fixed-seed local-mismatch samples; 3 x sample
      sigma of the signed mismatch (Iup - Idn)/mean at mid-window (mean and |mean| + 3 sigma
      printed beside it).
    corners: [typical, slow, fast]
    views: [schematic]
    binding: true
    required: 2.0
    frozen: "2026-12-17"
    reason: "kept: Pelgrom on main and replica mirrors sized for 1.5 %; docs/milestone1.md"

  pm_a1_deg:
    bench: loop
    limit: 60.0
    side: min
    unit: deg
    measured: >-
      Loop bench (glasp.benches.pump.run_loop): A1's loop broken at its output (double
      injection), OUT held at the window's edges and middle, both sides off; the lowest phase
      margin of the three points.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: the up current settles after a pulse with <= 9 % overshoot; docs/milestone1.md"

  pm_a3_deg:
    bench: loop
    limit: 60.0
    side: min
    unit: deg
    measured: >-
      Loop bench: A3's loop (the reference's drain held at OUT) broken at its output, the same
      three points, run twice: with IREF driven by the ideal source alone and with the
      reference's capacitance (`conditions: iref_cap_pf`) from IREF to ground; the lowest phase
      margin of the six (the worse run's; both printed, pm_a3_nocap_deg and pm_a3_cap_deg).
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: the down current follows IREF after a step of OUT with <= 9 % overshoot; docs/milestone1.md"

  idle_err_mv:
    bench: dc
    limit: 50.0
    side: max
    unit: mV
    measured: >-
      DC bench, a third sweep with both sides off: max over the window of |V(n2) - V(OUT)|.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: A2 holds n2 within 50 mV of OUT (the gain row's reason); docs/milestone1.md"

  iup_below_min_pct:
    bench: floor
    limit: 50.0
    side: min
    unit: "%"
    measured: >-
      Floor bench (glasp.benches.pump.run_floor): the up current from the window's low edge
      down to 0 V; its minimum over that range in % of IREF.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at milestone 1: half the pump current, so a discharged loop filter charges; docs/milestone1.md"

  idn_above_min_pct:
    bench: floor
    limit: 50.0
    side: min
    unit: "%"
    measured: >-
      Floor bench: the down current from the window's high edge up to the supply; its minimum
      in % of IREF.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at milestone 1: half the pump current, so a filter charged to the rail discharges; docs/milestone1.md"

  startup_err_pct:
    bench: startup
    limit: 0.1
    side: max
    unit: "%"
    measured: >-
      Start-up bench (glasp.benches.pump.run_startup): supply ramp from 0 with both sides off,
      OUT held at the window's edges and middle, then 5 up and 5 down pulses of one reference
      period; the up current after that against a fresh operating point's, worst |difference|.
    corners: [typical, slow, fast]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at milestone 1: no stuck state; the regulated currents are those of a fresh operating point; docs/milestone1.md"

  a1_track_mv:
    bench: dc
    limit: 5.0
    side: max
    unit: mV
    measured: >-
      DC bench: max over the up, down and idle sweeps of |V(n3) - V(OUT)| (A1 regulating,
      never saturated). Information only.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: false
    required: null

  a3_track_mv:
    bench: dc
    limit: 5.0
    side: max
    unit: mV
    measured: >-
      DC bench: max over the sweeps of |V(IREF) - V(OUT)| (A3 regulating). Information only.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: false
    required: null

  q_fixed_max_fc:
    bench: charge
    limit: 50.0
    side: max
    unit: fC
    measured: >-
      Charge bench (glasp.benches.charge, complementary drive): the fixed charge per pulse at the
      window's edges and middle; the largest magnitude. Feeds the PFD's INL budget.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: false
    required: null

  idle_step_mv:
    bench: pulse
    limit: 150.0
    side: max
    unit: mV
    measured: >-
      Pulse bench (glasp.benches.pump.run_pulse): one 2 ns up and one 2 ns down pulse at
      mid-window; the idle node's largest distance from OUT. Feeds the PFD's INL budget.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: false
    required: null

  mc_abs_mean_plus_3sigma_pct:
    bench: mc
    limit: 2.0
    side: max
    unit: "%"
    measured: "Monte Carlo bench: |mean| + 3 sigma of the mid-window mismatch. Information only."
    corners: [typical, slow, fast]
    views: [schematic]
    binding: false
    required: null

  mc_long_3sigma_pct:
    bench: mc_long
    limit: 2.0
    side: max
    unit: "%"
    measured: >-
      The Monte Carlo bench with the run's long sample count (200 in make flow; the tests keep
      40): 3 sigma at mid-window, typical. Information only.
    corners: [typical]
    views: [schematic]
    forms: [full]
    binding: false
    required: null

  area_over_pelgrom:
    bench: mc
    limit: 1.5
    side: max
    unit: "x"
    measured: >-
      The matched mirrors' drawn gate area over the least gate area Pelgrom gives for the
      Monte Carlo 3 sigma achieved (kit Avt, the gm/Id used), typical. Information only.
    corners: [typical]
    views: [schematic]
    binding: false
    required: null

  # ---- issue 15: Monte Carlo across the window (H1)
  mc_window_3sigma_pct:
    bench: mc
    limit: 2.0
    side: max
    unit: "%"
    measured: >-
      Monte Carlo bench (glasp.benches.mc, primed): the same 40 fixed-seed local-mismatch
      samples as mc_3sigma_pct, each measured at the window's low edge, middle and high edge
      (OUT held at window_v, mid-window and supply - window_v; up side on, then down side on);
      at each point 3 x sample sigma (ddof 1) of the signed mismatch (Iup - Idn)/mean; the
      largest of the three (mc_window_worst_point names it). Printed beside it: each point's
      3 sigma and mean, and the 3 sigma of each sample's worst-window mismatch (the signed
      value at its point of largest magnitude, mc_sample_worst_3sigma_pct).
    corners: [typical, slow, fast]
    views: [schematic]
    binding: true
    required: 2.0
    frozen: "2026-12-17"
    reason: "the requirement's 40-run Monte Carlo row (3 sigma <= 2 %) holds over the output window, not at its middle alone: taken at the worst of the window's edges and middle (issue 15); docs/cp.md"

  mc_window_abs_mean_plus_3sigma_pct:
    bench: mc
    limit: 2.0
    side: max
    unit: "%"
    measured: >-
      Monte Carlo bench, the same samples and points: |mean| + 3 x sample sigma of the signed
      mismatch at each of the window's low edge, middle and high edge; the largest of the
      three. Information only.
    corners: [typical, slow, fast]
    views: [schematic]
    binding: false
    required: null

  # ---- issue 15: loops, A2's loop, the reference's capacitance (H2)
  pm_a2_deg:
    bench: loop
    limit: 60.0
    side: min
    unit: deg
    measured: >-
      Loop bench: A2's loop (a unity-gain follower: its INN gates on its own output, the idle
      node n2) broken at its output (double injection), OUT held at the window's edges and
      middle, both sides off, from 1 Hz; the lowest phase margin of the three points.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at issue 15: the idle node n2 follows OUT after a step with <= 9 % overshoot, so that A2 holds it at OUT between pulses (the idle-error row) without ringing; docs/cp.md"

  # ---- issue 15: floor bounds, start-up from a discharged filter (H3)
  iup_below_max_pct:
    bench: floor
    limit: 200.0
    side: max
    unit: "%"
    measured: >-
      Floor bench (glasp.benches.pump.run_floor): the up current from mid-window out to 0 V and
      back in one continued DC sweep; its maximum at or below the window's low edge, in % of
      IREF.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at issue 15: the supply line and the loop filter's zero resistor are budgeted for twice the pump current, so a discharged filter must draw no more than that; docs/cp.md"

  idn_above_max_pct:
    bench: floor
    limit: 200.0
    side: max
    unit: "%"
    measured: >-
      Floor bench: the down current from mid-window out to the supply and back; its maximum at
      or above the window's high edge, in % of IREF.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at issue 15: the ground line and the loop filter's zero resistor are budgeted for twice the pump current, so a filter charged to the rail must draw no more than that; docs/cp.md"

  floor_return_err_pct:
    bench: floor
    limit: 0.1
    side: max
    unit: "%"
    measured: >-
      Floor bench: after each outward sweep OUT sweeps back to mid-window, each point continuing
      from the one before; the largest |I_back - I_out| / I_out over the in-window points of the
      up and the down side.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at issue 15: no stuck state after leaving the window; back inside it the regulated currents are those of the way out, within the start-up row's 0.1 %; docs/cp.md"

  startup_filter_err_pct:
    bench: filter
    limit: 0.1
    side: max
    unit: "%"
    measured: >-
      Filter bench (glasp.benches.filter.run_filter_copy): OUT on the loop filter's capacitor
      (conditions: filter_cap_pf), one copy from 0 V charged by the up side, one from the supply
      discharged by the down side, into the window; both sides off, then OUT held where it
      got; the up and down currents against a fresh operating point's, worst |difference| / I
      over copies and sides; a copy that did not reach the window fails (inf).
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at issue 15: a discharged or rail-charged loop filter leaves no stuck state; the pump charges it into the window and regulates there as from a fresh operating point, within the start-up row's 0.1 %; docs/cp.md"


  # ---- issue 15: the plain testbench (H4)
  plain_op_fallbacks:
    bench: plain
    limit: 0
    side: max
    unit: states
    measured: >-
      Plain testbench (glasp.benches.plain): cp in a designer's top-level bench (ideal supplies,
      the ideal reference with one diode of compliance, OUT held at mid-window, no nodesets, no
      priming, ngspice's default tolerances); a plain `op` in each control state (up on, down
      on, both off), the method read from ngspice's log; the number of states whose op needed
      the transient operating point or failed.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at issue 15: a designer's top-level bench with no hints must find the operating point without the transient fallback (whose result Newton does not refine), or the block must ship its hints inside its netlist and say so in its datasheet; docs/cp.md"

  plain_kink_pct:
    bench: plain
    limit: 0.1
    side: max
    unit: "%"
    measured: >-
      Plain testbench, same decks: a DC sweep of OUT in each control state from one step below
      the window to one step above it (the DC bench's step); the largest distance of any
      in-window point of the state's OUT current from the line through its two neighbours, in
      % of IREF, over the three states.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "set at issue 15: a tenth of the mismatch row (1 %), so that a jump cannot hide inside it; a converged sweep at ngspice's default tolerances lies within 0.004 % of IREF of that line on SG13G2 at all 5 corners (measured), 25 times below it; docs/cp.md"

  area_um2:
    limit: 4000.0
    side: max
    unit: um2
    measured: >-
      Until the layout exists: the area model's footprint by device class, its factors
      measured on the drawn blocks (glasp.cells.cp.area_estimate, glasp.sizing.area). Then the
      layout's bounding box.
    corners: []
    binding: true
    required: 5000.0
    frozen: "2026-12-17"
    reason: "set at milestone 1: the pump with its three amplifiers, the PFD's 1000 um2 left of the requirement's 5000; docs/milestone1.md"

# Bench conditions: what the pump is specified to work into and from (glasp.crosscheck.conditions),
# each with its value, unit and reason; the benches that use one say so.
conditions:
  iref_cap_pf:
    value: 1.0
    unit: pF
    reason: >-
      The reference current comes from a mirror output of the bias block (a PMOS of about
      20 um / 2 um at 100 uA: about 0.05 pF of drain junction and overlap) over up to 1 mm of
      minimum-width metal (0.1 to 0.2 pF); 1 pF covers both four times over. The loop bench
      runs A3's loop with it on IREF and without it; its row takes the worse.
  filter_cap_pf:
    value: 100.0
    unit: pF
    reason: >-
      The loop filter's main capacitor for a 100 uA pump and an on-chip filter (tens to a
      couple of hundred pF; 100 pF charges at 1 V/us at the pump current). The start-up bench
      starts OUT at 0 V on it (and one copy at the supply), not held in the window.
  # ---- issue 15: more conditions (helpers add here)

# Cross-check tolerances: each compares two independent figures of the same quantity, or checks
# a bench's own consistency (no row names them; a disagreement goes to the unmet list).
# glasp.cells.cp reads them here (glasp.crosscheck.limits); each with its value, unit and reason.
crosschecks:
  charge_current_rel:
    value: 0.01
    unit: "fraction of the DC figure"
    reason: >-
      Charge bench against DC at each held OUT point (the window's edges and middle): each
      current within 1 % of the DC figure, same sign; well inside the deviation row (5 %).
  charge_mismatch_pp:
    value: 0.05
    unit: "percentage point"
    reason: >-
      The signed mismatch from charge within 0.05 percentage point of the DC figure (same sign
      where DC is larger than that), at every held point; well inside the mismatch row (1 %).
      Measured at mid-window with 200/400 ns pulses in 1000 ns slots: within 0.025 pp (typical).
  pm_tol_deg:
    value: 10.0
    unit: deg
    reason: >-
      As the amplifier's (issue 6): each loop's AC phase margin at mid-window and the PM its
      step's overshoot gives (second-order relation) within 10 deg; with no overshoot the AC PM
      at least the no-overshoot bound (76.35 deg) less 10 deg.
  mc_prediction_ratio:
    value: 1.4
    unit: "x (either way)"
    reason: >-
      Monte Carlo 3 sigma at each window point (low edge, middle, high edge) and every corner
      the Monte Carlo ran, against the sizing's Pelgrom estimate (one figure, at the typical
      corner's gm/Id): the 40-sample sigma alone spreads ~11 % (1 sigma) and the square law errs
      by ~10 %; a factor of 2 (sigma for 3 sigma, a mismatch section not loaded) falls outside.
      Where an edge or corner moves the devices' operating point further (the sink near triode
      at the low edge), the disagreement is a finding for the design, not a reason to widen it.
  switch_sense_min_frac:
    value: 0.5
    unit: "x the pump current"
    reason: >-
      Switch sense (DC bench, mid-window): the switched-on side delivers at least half the pump
      current in its own direction; a swapped control pair delivers about none or the other way.
  switch_sense_idle_frac:
    value: 0.01
    unit: "x the pump current"
    reason: >-
      Switch sense: with both sides off OUT takes at most 1 % of the pump current over the
      window (steering keeps both sources on, into the idle node).
  dc_kink_rel:
    value: 0.002
    unit: "x the pump current"
    reason: >-
      A DC point that came back from ngspice's transient operating point unrefined stands out
      from its neighbours (seen: SKY130 fast, 1.4 % at the window's low edge, the next point
      0.02 %): every in-window point lies within 0.2 % of the pump current of the line through
      its neighbours, else the sweep is no result.
  # ---- issue 15: Monte Carlo across the window (H1)
  mc_raw_rel:
    value: 1.0e-9
    unit: "x (relative)"
    reason: >-
      The Monte Carlo's window figures (each point's 3 sigma, mc_window_3sigma_pct, each
      sample's mismatch at each point) recomputed from the samples' raw .dat files agree with
      the bench's to 1e-9 of the figure (of the window 3 sigma for a sample's value): the same
      twelve-digit numbers read twice, so only rounding differs, and a sample, side or point
      mixed up or a sign flipped moves a figure by far more.
  mc_mean_std_errors:
    value: 4.0
    unit: "standard errors of the mean"
    reason: >-
      The Monte Carlo's mean signed mismatch at each window point against the DC bench's
      nominal one at the same corner: the mismatch draws have zero mean, so the two differ by
      the mean's sampling error, sigma / sqrt(runs) (40 samples at sigma 0.5 %: 0.08 pp); 4 of
      them leave a false disagreement at about 6e-5 a point. It bounds the |mean| part of the
      |mean| + 3 sigma rows (their 3 sigma part is the Pelgrom compare's); a nominal mismatch
      below the sampling error (here 0.001-0.5 %) cannot be checked to a factor of 2 by it.

  # ---- issue 15: loops, A2's loop, the reference's capacitance (H2)

  # ---- issue 15: floor bounds, start-up from a discharged filter (H3)
  floor_filter_rel:
    value: 0.1
    unit: "fraction of the DC figure"
    reason: >-
      The floor's second method (glasp.benches.filter): the capacitor current of the filter
      bench outside the window, its least and greatest against the floor bench's DC sweep at
      the same voltages. The transient's own error: while OUT moves at I / C_filter (1 V/us),
      the nodes the loops hold at OUT (IREF by A3, n3 by A1) move with it and their Miller
      capacitors take about C / C_filter of the current (issue 15's 2.9 pF on SKY130 and 4.1 pF
      on SG13G2: up to 4 %, measured within 2.3 % and 3.5 % on the down side, 5 corners; issue
      16's at most 1.5 pF: up to 1.5 %). 10 % of the DC
      figure catches a factor of 2 and a least taken for a greatest wherever the two differ by
      more than 10 %. A pump whose state lags OUT by more than the time OUT takes to cross
      the range fails it: the DC sweep then does not describe what the filter gets.

  # ---- issue 15: the plain testbench (H4)
  plain_dc_frac:
    value: 0.1
    unit: "x the mismatch row's limit, in % of the pump current"
    reason: >-
      The plain testbench's currents (each control state's sweep at every in-window point, and
      its op at mid-window) against the DC bench's at the same OUT: the same currents found two
      ways (a fresh operating point and sweep with ngspice's default tolerances, against the
      project's continued sweeps at reltol 1e-5), so the two agree within a tenth of the
      mismatch row (1 % -> 0.1 % of the pump current, 0.1 uA at 100 uA), and a jump cannot hide
      inside the row. ngspice's default reltol left a sweep 0.06 uA off its converged value
      (glasp.benches.ngspice RELTOL); at the 5 corners the two agreed within 0.0039 uA
      (SG13G2 slow; SKY130 within 0.0034 uA, at typical), the ops within 0.00001 uA (measured,
      issue 24, the design at commit 43d10b2). A plain operating point in another state (a dead
      pump carrying 0 uA up and down while the DC bench carries 100 uA) fails it.

  # ---- issue 15: second methods (lead)
  idle_tran_rel:
    value: 0.1
    unit: "fraction of the DC figure"
    reason: >-
      The idle state after the start-up ramp (both sides off, OUT held at the window's edges
      and middle) against the DC bench's idle sweep at the same points: each node's signed
      distance from OUT (n2, n3, the IREF pin) within 10 % of the DC figure or idle_tran_abs_mv,
      whichever is larger; a factor of 2 or a swapped sign falls outside.
  idle_tran_abs_mv:
    value: 0.02
    unit: mV
    reason: >-
      The floor of the idle-state compare: the settled transient (Gear, 10 ns largest step,
      averaged over 0.2 us) resolves a node's distance from OUT to about 1 uV; 20 uV keeps the
      sub-millivolt figures (SKY130 A1 tracking 0.05-0.3 mV) judged by their 10 %.
  startup_dc_pp:
    value: 0.01
    unit: "percentage point"
    reason: >-
      The start-up error recomputed against the DC bench's up current at each copy's point
      instead of the fresh operating point: both are converged DC solutions of the same netlist,
      so the two figures agree within 0.01 percentage point, a tenth of the start-up row.
  # ---- issue 16: the idle step's second method
  idle_step_charge_rel:
    value: 0.25
    unit: "fraction of the charge bench's step"
    reason: >-
      The pulse bench's idle step (a 2 ns pulse each way at mid-window) against the idle node's
      largest distance from OUT in the first 2 ns of the charge bench's long up and down pulses
      at mid-window: a run of its own (other pulse train, edges and largest time step). In 2 ns
      A2 barely answers, so both see the steered current on the idle node's capacitance; the
      charge bench's 2 ns largest step and the recovery the pulse bench adds after its pulse
      ends make the rest. A factor of 2 (a step taken on the wrong node or at the wrong point)
      falls outside.
