# Glasp spec for block divider: the programmable divider of the UWB synthesizer paper (section
# 2.4, equation (6), figure 11), a behavioural block (XSPICE, glasp/cells/divider.py). Fields as
# in spec/cp_core.yaml. The rows hold at each corner's supply (the bridges' levels); the digital
# core has no process corner of its own.
block: divider
views: [schematic]

rows:
  ratio_errors:
    bench: words
    limit: 0
    side: max
    unit: words
    measured: >-
      The word bench (glasp.benches.words): every one of the 128 control words on the analog-pin
      divider; for each, the input periods counted between consecutive output rising edges over
      2 output periods after 1, and the timed output period over the input's; the count of words
      whose counts are not 128 + P0 + 2 P1 + ... + 64 P6, or whose output did not toggle.
    corners: [typical, slow, fast]
    views: [schematic]
    binding: true
    required: null
    frozen: "2026-12-18"
    reason: "issue 17: every word divides by equation (6) exactly; one word off is a broken divider; docs/loop.md"

  duty_min_pct:
    bench: words
    limit: 1.0
    side: min
    unit: "%"
    measured: "The least duty cycle (high time over period, at half the supply) over the 128 words."
    corners: [typical, slow, fast]
    views: [schematic]
    binding: true
    required: null
    frozen: "2026-12-18"
    reason: "issue 17: the output toggles with a duty cycle between 1 % and 99 % (the PFD takes rising edges; a sliver of a pulse would not survive a real input stage); docs/loop.md"

  duty_max_pct:
    bench: words
    limit: 99.0
    side: max
    unit: "%"
    measured: "The greatest duty cycle over the 128 words."
    corners: [typical, slow, fast]
    views: [schematic]
    binding: true
    required: null
    frozen: "2026-12-18"
    reason: "issue 17: the output toggles with a duty cycle between 1 % and 99 %; docs/loop.md"

# Cross-check tolerance (glasp.crosscheck.limits): the timed reading of each word against its
# count.
crosschecks:
  ratio_timed_tol:
    value: 0.25
    unit: "input periods"
    reason: >-
      The timed output period over the input period against the counted one: the interpolated
      edge times err by up to the bench's time step near an output edge (about 0.07 input
      periods at the 1 ns maximum step, measured); a wrong ratio is off by a whole input
      period, four times this.
