# Glasp spec for block loop_beh: the behavioural closed loop (issue 17; the UWB synthesizer
# paper, section 2, figure 1): REF, the Up-delay PFD, the regulated pump at transistor level, a
# third-order loop filter, the behavioural VCO and the divider. A behavioural block
# (glasp/cells/loop_beh.py); fields as in spec/cp_core.yaml. Each figure is over the lock
# bench's parts at the corner (N = 128, 200, 255, two band words each); the pump runs at the
# corner, the control side at its supply.
block: loop_beh
views: [schematic]

rows:
  lock_cycles:
    bench: lock
    limit: 60
    side: max
    unit: cycles
    measured: >-
      From a cold start (the filter and VCTRL at 0 V), the first reference cycle from which
      |t(FB) - t(REF)| stays within 100 ps for 10 cycles in a row, from ngspice's event record;
      the greatest over the parts (inf when a part never locks): N = 128, 200 and 255 at two
      band words each at typical, at one band word each at slow and fast.
    corners: [typical, slow, fast]
    views: [schematic]
    binding: true
    required: null
    frozen: "2026-12-18"
    reason: >-
      issue 17 asks for lock within a stated count of reference cycles: about three times the
      hand estimate of the loop's sizing (20 cycles on either kit at the window's span: the filter's
      total capacitance slewed at half the pump current, then ten loop time constants 1/w_c),
      so that a loop that locks at all but slowly, or rings, fails; docs/loop.md

  static_offset_ps:
    bench: lock
    limit: 2.0
    side: max
    unit: ps
    measured: >-
      In lock, the mean of t(FB) - t(REF) over the last 10 of 70 reference cycles (settled:
      its two halves within 0.5 ps), against the prediction -(I_up - I_dn) w_up / I_dn of
      equations (4)-(5), with I_up and I_dn from a DC operating point of the pump with OUT held
      at the locked OUT and w_up the measured Up pulse width (delta plus the reset path). A
      part's figure is |measured - predicted| less max(0, 10 % of |predicted| - 2 ps), so that
      it is within this row's 2 ps exactly when |measured - predicted| <= max(10 % of
      |predicted|, 2 ps); inf when the measured sign differs from the prediction's where
      |predicted| > 2 ps, or when the part's offset is undecided; the greatest over the parts
      (those of lock_cycles; nan, a fail, when any part's is nan).
    corners: [typical, slow, fast]
    views: [schematic]
    binding: true
    required: null
    frozen: "2026-12-18"
    reason: >-
      issue 17: the offset agrees with -dI delta / I within 10 % or 2 ps, whichever is larger,
      with the same sign; the 2 ps floor is this limit, the 10 % branch takes over above a 20 ps
      prediction. The pump's mismatch row (<= 1 %) and delta of about 0.3 ns put the design's
      own prediction within 3 ps, and the tests' planted 5 % mismatch predicts 14-18 ps, so in
      both the 2 ps floor binds; docs/loop.md

  spur_dbc:
    bench: lock
    limit: -70.0
    side: max
    unit: dBc
    measured: >-
      Equation (1) recomputed from the N = 200 part's measured Up pulse width (delta), its pump
      currents at the locked OUT (dI, I), the band's K_VCO (Hz/V) and the filter's shunt
      capacitor: a stretch row, printed, gating nothing.
    corners: [typical]
    views: [schematic]
    binding: false
    required: null

# Cross-check tolerances (glasp.crosscheck.limits): the settling part's VCTRL after a 0.5 %
# reference frequency step against the loop's linear model (glasp.sizing.loop_beh) at the
# pump's measured current.
crosschecks:
  settle_rms:
    value: 0.05
    unit: "of the final VCTRL change"
    reason: >-
      The RMS of measured less modelled VCTRL over 30 cycles after the step, over the final
      change. The linear model is continuous while the loop samples at f_ref with f_c = f_ref/10
      (measured 0.2-0.9 % on both kits at typical, slow and fast); with the pump current
      doubled or halved the model differs from the loop's response by 15-18 %, three times
      this (tests/test_loop_beh.py computes both).
  settle_overshoot_pp:
    value: 4.0
    unit: "percentage points"
    reason: >-
      The overshoot of the same responses: measured 33-38 %, the model's 33-36 % at the pump's
      current and 42-45 % at twice it; 4 pp tells those apart (half the current, 33-36 %, is
      the RMS check's to catch).
