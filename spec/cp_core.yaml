# Glasp spec for block cp_core (PLL charge pump, 100 uA, output window 0.3 V from either rail):
# the naive spine block that proves the flow. Since issue 7 the requirement's pump rows (mismatch,
# deviation, Monte Carlo) bind the regulated pump cp (spec/cp.yaml); here they are information.
#
# rows: every binding row of the requirement, with its limit unchanged. Fields:
#   limit, side (max: value <= limit passes; min: value >= limit passes), unit,
#   measured (how the figure is obtained), corners (where it must hold; the area row is a
#   layout figure, one value a kit), binding (true: part of the unmet list),
#   required (the requirement's own figure; equal to the limit for now; a limit more than a factor 2
#   from a non-null `required` is refused),
#   frozen, reason (binding rows only: the date the limit was frozen and why it stands;
#   docs/milestone1.md lists the frozen limits and a test compares them with this file),
#   bench (the name in glasp.cells.cp_core.BENCHES whose result carries the figure under the
#   row's key: dc, mc; the flow runs each bench at the corners and views its rows name, and
#   the charge cross-check wherever the DC bench runs),
#   pending (set while no bench measures the row yet; the reason printed in the unmet list).
# The same rows hold for the `schematic` and the `extracted` netlist alike, unless a row names
# its `views`.
# The corners (names, process, supply, temperature, RC) are shared: spec/corners.yaml.
block: cp_core
views: [schematic, extracted]

rows:
  mismatch_pct:
    bench: dc
    limit: 1.0
    side: max
    unit: "%"
    measured: >-
      DC bench (glasp.benches.dc): OUT held by an ideal source and swept across
      [window, supply - window] at the corner's supply; up on (UPB low, DN low), then down on
      (UPB high, DN high); max over the window of |Iup - Idn| / ((Iup + Idn) / 2).
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: false
    required: 1.0
    reason: "information since issue 7: the requirement's row belongs to the regulated pump cp, which carries it; this naive stage can never meet it; docs/milestone1.md"

  deviation_pct:
    bench: dc
    limit: 5.0
    side: max
    unit: "%"
    measured: >-
      DC bench, same sweeps: max over the window and over both currents of |I - IREF| / IREF
      (IREF the run's pump current, 100 uA by default).
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: false
    required: 5.0
    reason: "information since issue 7: the requirement's row belongs to the regulated pump cp, which carries it; this naive stage can never meet it; docs/milestone1.md"

  inl_ps:
    bench: pfd
    limit: 50.0
    side: max
    unit: ps
    measured: >-
      PFD + charge pump transient: output charge versus reference/feedback skew over +-2 ns,
      divided by the pump current (time-referred); max deviation from the best straight line.
    corners: [typical, slow, fast]
    binding: true
    required: 50.0
    frozen: "2026-12-17"
    reason: "kept: dI/I x 500 ps gives <= 5 ps at 1 % mismatch; docs/milestone1.md"
    pending: "not measured yet: needs the PFD"

  monotonic_skew_ps:
    bench: pfd
    limit: 10.0
    side: max
    unit: ps
    measured: >-
      PFD + charge pump transient: smallest |skew| down to which the output charge is strictly
      monotonic in the skew and nonzero of the right sign (no dead zone).
    corners: [typical, slow, fast]
    binding: true
    required: 10.0
    frozen: "2026-12-17"
    reason: "kept: the reset pulse (200-460 ps) spans the switches' turn-on, so no dead zone; docs/milestone1.md"
    pending: "not measured yet: needs the PFD"

  mc_3sigma_pct:
    bench: mc
    limit: 2.0
    side: max
    unit: "%"
    measured: >-
      Monte Carlo bench (glasp.benches.mc): 40 fixed-seed local-mismatch samples (kit mismatch
      sections); 3 x sample sigma of the signed up/down mismatch (Iup - Idn)/mean at mid-window.
    corners: [typical, slow, fast]
    # Extraction adds capacitance only; a DC mismatch draw does not see it, and 40 copies of
    # the finger-by-finger extracted netlist take ~3.5 min a corner on SKY130 (measured).
    views: [schematic]
    binding: false
    required: 2.0
    reason: "information since issue 7: the requirement's row belongs to the regulated pump cp, which carries it; this naive stage can never meet it; docs/milestone1.md"

  mc_worst_3sigma_pct:
    bench: mc
    limit: 2.0
    side: max
    unit: "%"
    measured: >-
      Monte Carlo bench, same samples: 3 x sample sigma of each sample's worst-window mismatch
      (max over the window of |Iup - Idn|/mean). Information only.
    corners: [typical, slow, fast]
    views: [schematic]
    binding: false
    required: null

  q_fixed_max_fc:
    bench: charge
    limit: 50.0
    side: max
    unit: fC
    measured: >-
      Charge bench (glasp.benches.charge): the fixed charge per pulse, Q(T1) - Q_idle - I T1,
      of the up and the down pulse at the window's edges and middle; the largest magnitude.
      Information only: the target the regulated pump (A2 holding n2, current steering) must
      reach, a tenth of today's 160-450 fC (docs/milestone1.md, INL and fixed charge).
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: false
    required: null

  area_um2:
    limit: 5000.0
    side: max
    unit: um2
    measured: "Layout bounding box of the cp_core cell (glasp.signoff.area); one value a kit."
    corners: []
    binding: true
    required: 5000.0
    frozen: "2026-12-17"
    reason: "kept: pump core 2500 + two amplifiers 1500 + PFD 1000 um2; docs/milestone1.md"

# Cross-check tolerances: each compares two independent figures of the same quantity (no row
# names them; a disagreement goes to the unmet list). glasp.cells.cp_core reads them here
# (glasp.crosscheck.limits); each with its value, unit and reason.
crosschecks:
  charge_current_rel:
    value: 0.01
    unit: "fraction of the DC figure"
    reason: >-
      Charge bench against DC at each held OUT point: each current within 1 % of the DC figure,
      same sign. Measured agreement (reltol 1e-5, both kits, 5 corners, schematic and
      extracted; SG13G2 also at 50 uA): within 0.01 %. Well inside the deviation row (5 %).
  charge_mismatch_pp:
    value: 0.05
    unit: "percentage point"
    reason: >-
      The signed mismatch from charge within 0.05 percentage point of the DC figure (same sign
      where DC is larger than that). Measured agreement: within 0.012 pp (same runs as above).
      Well inside the mismatch row (1 %).
  dc_kink_rel:
    value: 0.005
    unit: "x the pump current"
    reason: >-
      The DC bench's sweeps are smooth: every point lies within 0.5 % of the pump current of
      the line through its neighbours (an end point, of the line through the next two), else
      the sweep is no result. A point that stands out is an unrefined operating point (seen on
      cp: 1.4 % at the window's low edge, SKY130 fast) or a jump to another state. This core's
      own curvature at its 20 mV (SKY130) and 10 mV (SG13G2) steps reaches 0.29 % (SKY130 slow,
      the down current's end point at the low edge, where the sink leaves saturation; interior
      points 0.14 %) and 0.06 % on SG13G2 (measured, 5 corners, issue 24); 0.5 % leaves that a
      factor 1.7, and a 1.4 % step still stands out by more than twice the tolerance.
  mc_prediction_ratio:
    value: 1.4
    unit: "x (either way)"
    reason: >-
      Monte Carlo 3 sigma at typical against the sizing's Pelgrom estimate: the 40-sample sigma
      alone spreads ~11 % (1 sigma) and the square law errs by ~10 %; a factor of 2 (sigma for
      3 sigma, a mismatch section not loaded) falls outside.
