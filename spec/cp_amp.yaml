# Glasp spec for block cp_amp: the pump's amplifier, A1 (error amplifier on the PMOS mirror gate)
# and A2 (unity-gain buffer of the idle node n2), one cell for both roles. The rows are derived
# at milestone 1 from the pump's mismatch budget (docs/milestone1.md); none is a figure of the
# brief, so `brief` is null and the reason names the derivation. Corners: spec/corners.yaml.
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
    brief: null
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
    brief: null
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
    brief: null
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
    brief: null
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
    brief: null

  area_um2:
    limit: 750.0
    side: max
    unit: um2
    measured: "Layout bounding box of the cp_amp cell (glasp.signoff.area); one value a kit."
    corners: []
    binding: true
    brief: null
    frozen: "2026-12-17"
    reason: "derived at milestone 1: two amplifiers share 5000 um2 with pump core 2500 and PFD 1000; docs/milestone1.md"
