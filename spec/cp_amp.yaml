# Glasp spec for block cp_amp: the pump's amplifier, A1 (error amplifier on the PMOS mirror gate)
# and A2 (unity-gain buffer of the idle node n2), one cell for both roles. The rows are derived
# at milestone 1 from the pump's mismatch budget (docs/milestone1.md); none is a figure of the
# requirement, so `required` is null and the reason names the derivation. Corners: spec/corners.yaml.
# Fields as in spec/cp_core.yaml. The common mode of every figure spans the window
# [window, supply - window] at the corner's own supply.
block: cp_amp
views: [schematic, extracted]

rows:
  gain_db:
    bench: amp_dc
    limit: 30.0
    side: min
    unit: dB
    measured: >-
      Open-loop DC gain from AC (1-10 Hz, DC loop closed in follower form through a huge L,
      INN AC-grounded), at 7 common-mode points across the window; min over the points.
      Cross-checked against the slope of the DC transfer at the same points (within 1 dB).
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: A2 holds n2 within 50 mV of OUT at 1.5 V; A1 needs 24 dB; docs/milestone1.md"

  offset_3sigma_mv:
    bench: amp_mc
    limit: 10.0
    side: max
    unit: mV
    measured: >-
      40 fixed-seed local-mismatch samples (kit mismatch sections), follower mode at
      mid-window: 3 x sample sigma of V(OUT) - V(INP); mean and |mean| + 3 sigma beside it.
    corners: [typical, slow, fast]
    views: [schematic]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: 10 mV x 16 %/V mid-window slope = 0.16 % of the 2 % MC row; docs/milestone1.md"

  pm_a1_deg:
    bench: amp_loop
    limit: 60.0
    side: min
    unit: deg
    measured: >-
      Loop gain of the A1 role (amplifier driving the PMOS mirror gate; the pump's replica node
      modelled by its measured transconductance, resistance and capacitances and the Miller
      capacitor, sizes in summary.json `sizes.loads`), broken at INP: phase margin at the
      crossover, at both window edges and the middle; min over the points.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: the up current settles after a pulse with <= 9 % overshoot; docs/milestone1.md"

  pm_a2_deg:
    bench: amp_loop
    limit: 60.0
    side: min
    unit: deg
    measured: >-
      Loop gain of the A2 role (unity-gain follower driving n2's stated load), broken at INN:
      phase margin at both window edges and the middle; min over the points. Cross-checked
      against the overshoot of a small step (second-order relation, within 10 deg).
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: n2 settles after a steering edge with <= 9 % overshoot; docs/milestone1.md"

  offset_sys_mv:
    bench: amp_dc
    limit: 5.0
    side: max
    unit: mV
    measured: >-
      Follower mode without mismatch: max over the 7 common-mode points of |V(OUT) - V(INP)|
      (systematic offset and finite-gain error together). Information only.
    corners: [typical, slow, fast, slow_n_fast_p, fast_n_slow_p]
    binding: false
    required: null

  area_um2:
    limit: 750.0
    side: max
    unit: um2
    measured: "Layout bounding box of the cp_amp cell (glasp.signoff.area); one value a kit."
    corners: []
    binding: true
    required: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: two amplifiers share 5000 um2 with pump core 2500 and PFD 1000; docs/milestone1.md"

# Cross-check tolerances: each compares two independent figures of the same quantity (no row
# names them; a disagreement goes to the unmet list). glasp.cells.cp_amp reads them here
# (glasp.crosscheck.limits) and hands them to glasp.benches.amp's cross-checks.
crosschecks:
  gain_tol_db:
    value: 1.0
    unit: dB
    reason: >-
      Issue 6: the open-loop gain from AC and from the DC slope, at every common-mode point and
      from each input, within 1 dB of each other.
  gain_flat_db:
    value: 0.05
    unit: dB
    reason: >-
      The AC gain is taken at 1 Hz with the DC loop closed through a huge L: it must be flat
      within 0.05 dB over 0.1-10 Hz, or the L/C feedback path reaches the reading.
  pm_tol_deg:
    value: 10.0
    unit: deg
    reason: >-
      Issue 6: the A2 loop's AC phase margin at mid-window and the PM the small step's overshoot
      gives (second-order relation) within 10 deg; with no overshoot the AC PM at least the
      no-overshoot bound (76.35 deg) less 10 deg.
  mc_prediction_ratio:
    value: 1.4
    unit: "x (either way)"
    reason: >-
      Monte Carlo offset 3 sigma at typical against the sizing's estimate: the 40-sample sigma
      alone spreads ~11 % (1 sigma) and the referred-gm estimate ~15 %; a factor of 2 (sigma
      for 3 sigma, a mismatch section not loaded) falls outside.
