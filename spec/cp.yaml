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
      three points; the lowest phase margin.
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

  area_um2:
    limit: 4000.0
    side: max
    unit: um2
    measured: >-
      Until the layout exists: the gate-area estimate of every MOS times cp_core's measured
      layout factor (glasp.cells.cp.area_estimate). Then the layout's bounding box.
    corners: []
    binding: true
    required: 5000.0
    frozen: "2026-12-17"
    reason: "set at milestone 1: the pump with its three amplifiers, the PFD's 1000 um2 left of the requirement's 5000; docs/milestone1.md"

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
      Monte Carlo 3 sigma at typical against the sizing's Pelgrom estimate: the 40-sample sigma
      alone spreads ~11 % (1 sigma) and the square law errs by ~10 %; a factor of 2 (sigma for
      3 sigma, a mismatch section not loaded) falls outside.
  mc_prediction_ratio_short:
    value: 1.8
    unit: "x (either way)"
    reason: >-
      The same compare on a run form's short Monte Carlo (CI's 10 samples, spec/corners.yaml
      `samples`): a 10-sample sigma spreads ~24 % (1 sigma) and the square law errs by ~10 %;
      1.8 keeps about 2.5 sigma of both, and a factor of 2 (sigma for 3 sigma, a mismatch
      section not loaded) still falls outside.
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
