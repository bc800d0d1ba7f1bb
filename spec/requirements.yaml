# The requirement of the product, one entry a requirement, each with what satisfies it
# (glasp/requirements.py: the kinds, their fields and how each is decided from the runs folder).
# `glasp check` prints every gating entry not yet satisfied in the ONE unmet list; the list is
# empty only when every entry is. The requirement is the product paragraph of the developers'
# guide, restated in README.md and docs/milestone1.md. The paper cited throughout is the UWB
# synthesizer paper, *A 6.6 GHz Quadrature Frequency Synthesizer with -78 dBc Reference Spur for
# UWB Application*.
#
# Every entry is decided on each kit (`kits`, default every known kit) but `test` entries. An
# entry that names a block, row, bench or test not built yet carries `planned`: it is "not
# built" until the thing exists, and is then decided like any other. Limits are never here: a
# `row` entry names the block's spec row that carries the limit (spec/<block>.yaml).
requirements:
  # ---------------------------------------------------------------- blocks
  - id: pfd_reset_delay
    kind: block
    block: pfd
    what: >-
      The PFD with the reset delay on Up's reset path, so that the up/down mismatch adds only
      the fixed offset dI x delta and no dI x dT term, drawn from the kits' own devices.
    cite: "UWB synthesizer paper, section 2.2, equations (4)-(5), figure 5(b), figure 6(b)"
    planned: "the PFD block (glasp/cells/pfd.py, spec/pfd.yaml)"

  - id: pfd_traditional
    kind: block
    block: pfd_trad
    what: >-
      The traditional PFD (the delay after the AND gate) for comparison, with the same devices:
      its INL shows the dI x dT term the new scheme cancels.
    cite: "UWB synthesizer paper, section 2.2, equations (2)-(3), figure 5(a), figure 7(a)"
    planned: "the traditional PFD block for the comparison"

  - id: pump_regulated
    kind: block
    block: cp
    what: >-
      The charge-averaging pump with A1, the unity-gain A2 and the dummies Mn3/Mp3, at 100 uA
      with the smallest devices that hold the mismatch: signed off with its spec met.
    cite: "UWB synthesizer paper, section 2.1, figure 3, figure 4"

  - id: pfd_pump_whole
    kind: block
    block: pfd_cp
    what: >-
      The PFD and the pump laid out whole as one cell (the complementary controls matched by a
      symmetrical layout), signed off with its spec met.
    cite: "UWB synthesizer paper, section 2.2 (closing paragraph), figure 1"
    planned: "the PFD and pump cell laid out whole"

  - id: divider_chain
    kind: block
    block: divider
    what: >-
      The programmable divider: a chain of 7 divide-by-2/3 cells dividing by 128 to 255 as the
      control word sets it.
    cite: "UWB synthesizer paper, section 2.4, equation (6), figure 11"

  - id: loop_behavioural
    kind: block
    block: loop_beh
    what: >-
      The behavioural closed loop: the PFD and pump co-simulated with their XSPICE control, the
      VCO and divider behavioural, locking from a frequency step.
    cite: "UWB synthesizer paper, section 2, figure 1"

  - id: ring_vco
    kind: block
    block: vco
    what: >-
      The ring VCO beside the pump, its tuning range set by a 5-bit binary-weighted switched
      capacitor bank.
    cite: "UWB synthesizer paper, section 2.3 (the 5-bit binary-weighted switched MIM array)"
    planned: "the ring VCO with its 5-bit capacitor bank"

  - id: loop_transistor
    kind: block
    block: loop
    what: "The transistor-level loop: PFD, pump, loop filter, ring VCO and divider together."
    cite: "UWB synthesizer paper, section 2, figure 1"
    planned: "the transistor-level loop"

  # ---------------------------------------------------------------- benches of those blocks
  - id: band_word
    kind: bench
    block: vco
    bench: band
    corners: [typical, slow, fast]
    views: [schematic, extracted]
    what: >-
      The 5-bit band word: each of the 32 words of the capacitor bank gives its own sub-band,
      the sub-bands overlapping and in order.
    cite: "UWB synthesizer paper, section 2.3 (5 bits, 32 overlapping sub-bands)"
    planned: "the VCO's band bench over the 32 words"

  - id: loop_jitter_noise
    kind: bench
    block: loop
    bench: noise
    corners: [typical, slow, fast]
    views: [schematic]
    what: "The transistor-level loop's jitter, estimated from .noise of its blocks."
    cite: "UWB synthesizer paper, section 3, figure 15 (closed-loop phase noise)"
    planned: "the loop's .noise bench and its jitter estimate"

  - id: inl_step_bench
    kind: bench
    block: pfd_cp
    bench: inl_step
    corners: [typical, slow, fast]
    views: [schematic, extracted]
    what: >-
      A separate INL bench that steps the skew directly (one transient a skew over +-2 ns, the
      output charge over the pump current against the skew), beside the row's own bench.
    cite: "UWB synthesizer paper, section 2.2, figure 7 (T = Q_CP / I_CP, INL the largest deviation from the straight line)"
    planned: "the PFD and pump cell's skew-stepping INL bench"

  - id: loop_static_offset
    kind: row
    block: loop_beh
    row: static_offset_ps
    corners: [typical, slow, fast]
    views: [schematic]
    what: >-
      The behavioural loop's static-offset check: the locked loop's phase offset is the fixed
      dI x delta / I of the PFD with the reset delay, and stays within its spec row.
    cite: "UWB synthesizer paper, section 2.2, equations (4)-(5)"

  # ---------------------------------------------------------------- views of every laid-out block
  - id: signoff_cp_core
    kind: view
    block: cp_core
    views: [layout, drc, lvs, rings, extraction, extracted]
    what: "The naive output stage laid out: DRC and LVS clean, guard rings closed, extracted, extracted figures."

  - id: signoff_cp_amp
    kind: view
    block: cp_amp
    views: [layout, drc, lvs, rings, extraction, extracted]
    what: "The pump's amplifier laid out: DRC and LVS clean, guard rings closed, extracted, extracted figures."

  - id: signoff_cp
    kind: view
    block: cp
    views: [layout, drc, lvs, rings, extraction, extracted]
    what: "The regulated pump laid out: DRC and LVS clean, guard rings closed, extracted, extracted figures."
    cite: "UWB synthesizer paper, section 2.1, figure 3"

  - id: signoff_pfd
    kind: view
    block: pfd
    views: [layout, drc, lvs, rings, extraction, extracted]
    what: "The PFD laid out: DRC and LVS clean, guard rings closed, extracted, extracted figures."
    cite: "UWB synthesizer paper, section 2.2, figure 5(b)"
    planned: "the PFD block"

  - id: signoff_pfd_cp
    kind: view
    block: pfd_cp
    views: [layout, drc, lvs, rings, extraction, extracted]
    what: "The PFD and pump together laid out: DRC and LVS clean, guard rings closed, extracted, extracted figures."
    planned: "the PFD and pump cell laid out whole"

  - id: signoff_vco
    kind: view
    block: vco
    views: [layout, drc, lvs, rings, extraction, extracted]
    what: "The ring VCO laid out: DRC and LVS clean, guard rings closed, extracted, extracted figures."
    planned: "the ring VCO"

  # ---------------------------------------------------------------- the required rows
  # Each kit, typical and the two extreme corners, schematic and extracted (the Monte Carlo row
  # is a schematic figure: spec/cp.yaml gives the reason).
  - id: row_mismatch
    kind: row
    block: cp
    row: mismatch_pct
    corners: [typical, slow, fast]
    views: [schematic, extracted]
    what: "Up/down mismatch <= 1 % over the window (0.3 V from either rail)."
    cite: "UWB synthesizer paper, section 2.1, figure 4; equation (1) (dI sets the spur)"

  - id: row_deviation
    kind: row
    block: cp
    row: deviation_pct
    corners: [typical, slow, fast]
    views: [schematic, extracted]
    what: "Deviation of either current from its reference <= 5 % over the window."
    cite: "UWB synthesizer paper, section 2.1, figure 4"

  - id: row_mc
    kind: row
    block: cp
    row: mc_3sigma_pct
    corners: [typical, slow, fast]
    views: [schematic]
    what: "40-run Monte Carlo 3-sigma of the mismatch <= 2 % at mid-window."

  - id: row_mc_window
    kind: row
    block: cp
    row: mc_window_3sigma_pct
    corners: [typical, slow, fast]
    views: [schematic]
    what: "40-run Monte Carlo 3-sigma of the mismatch <= 2 % over the output window: the worst of the window's low edge, middle and high edge."
    cite: "UWB synthesizer paper, section 2.1, figure 4 (the mismatch over the output voltage)"

  - id: row_inl
    kind: row
    block: pfd_cp
    row: inl_ps
    corners: [typical, slow, fast]
    views: [schematic, extracted]
    what: "INL of the PFD and pump <= 50 ps over a skew of +-2 ns."
    cite: "UWB synthesizer paper, section 2.2, equations (4)-(5), figure 7(b)"
    planned: "the PFD and pump cell with its INL row"

  - id: row_monotonic
    kind: row
    block: pfd_cp
    row: monotonic_skew_ps
    corners: [typical, slow, fast]
    views: [schematic, extracted]
    what: "The PFD and pump monotonic down to a skew of 10 ps (no dead zone)."
    cite: "UWB synthesizer paper, section 2.2 (the reset delay prevents the dead zone)"
    planned: "the PFD and pump cell with its monotonicity row"

  - id: row_area
    kind: row
    block: pfd_cp
    row: area_um2
    corners: []
    views: [layout]
    what: "The PFD and pump together <= 5000 um2, the drawn layout's area."
    planned: "the PFD and pump cell laid out whole"

  # ---------------------------------------------------------------- the planted faults
  - id: fault_a1_open
    kind: fault
    block: cp
    gate: "spec mismatch_pct fails"
    match: "feedback opened"
    what: "A1's feedback opened: the mismatch row catches it."
    cite: "UWB synthesizer paper, section 2.1, figure 3 (A1 forces Ip = In)"

  - id: fault_mirror_doubled
    kind: fault
    block: cp
    gate: "spec deviation_pct fails"
    match: "doubled in width"
    what: "A mirror device doubled: the deviation row catches it."

  - id: fault_a2_open_cp
    kind: fault
    block: cp
    gate: "LVS fails"
    match: "layout: open A2_"
    what: "A connection of A2 opened in the pump's layout: LVS catches it."
    cite: "UWB synthesizer paper, section 2.1, figure 3 (A2 holds n2 at the output)"

  - id: fault_a2_open_pfd_cp
    kind: fault
    block: pfd_cp
    gate: "LVS fails"
    match: "layout: open A2_"
    what: "A connection of A2 opened in the PFD and pump layout: LVS catches it."
    planned: "the PFD and pump cell and its campaign"

  - id: fault_spacing_cp_core
    kind: fault
    block: cp_core
    gate: "DRC fails (each deck)"
    match: "layout: track gap"
    what: "A spacing cut one grid step below the rule: DRC catches it."

  - id: fault_spacing_cp_amp
    kind: fault
    block: cp_amp
    gate: "DRC fails (each deck)"
    match: "layout: track gap"
    what: "A spacing cut one grid step below the rule: DRC catches it."

  - id: fault_spacing_cp
    kind: fault
    block: cp
    gate: "DRC fails (each deck)"
    match: "layout: track gap"
    what: "A spacing cut one grid step below the rule: DRC catches it."

  - id: fault_spacing_pfd_cp
    kind: fault
    block: pfd_cp
    gate: "DRC fails (each deck)"
    match: "layout: track gap"
    what: "A spacing cut one grid step below the rule: DRC catches it."
    planned: "the PFD and pump cell and its campaign"

  - id: fault_no_ring_cp_core
    kind: fault
    block: cp_core
    gate: "ring check: 1 error"
    match: "guard ring removed"
    what: "A guard ring removed: the own ring check catches it."

  - id: fault_no_ring_cp_amp
    kind: fault
    block: cp_amp
    gate: "ring check: 1 error"
    match: "guard ring removed"
    what: "A guard ring removed: the own ring check catches it."

  - id: fault_no_ring_cp
    kind: fault
    block: cp
    gate: "ring check: 1 error"
    match: "guard ring removed"
    what: "A guard ring removed: the own ring check catches it."

  - id: fault_no_ring_pfd_cp
    kind: fault
    block: pfd_cp
    gate: "ring check: 1 error"
    match: "guard ring removed"
    what: "A guard ring removed: the own ring check catches it."
    planned: "the PFD and pump cell and its campaign"

  # ---------------------------------------------------------------- tests
  - id: divider_all_words
    kind: test
    test: tests/test_divider.py::test_every_word_divides_by_its_ratio
    what: >-
      The divider tested over all 128 control words: each divides by 128 plus its word, on both
      kits at typical and the two extreme corners.
    cite: "UWB synthesizer paper, section 2.4, equation (6)"

  - id: band_word_control
    kind: test
    test: tests/test_vco_bands.py::test_bands_overlap_and_order
    what: >-
      The control side's 5-bit band word: the behavioural VCO the loop co-simulates steps
      through all 32 words at fixed VCTRL, each word its own band, monotonic in VCTRL, the
      bands in order and overlapping by the band table's stated fraction, on both kits. The
      ring VCO's own capacitor bank is the entry band_word.
    cite: "UWB synthesizer paper, section 2.3 (5 bits, 32 overlapping sub-bands)"

  # ---------------------------------------------------------------- stretch (never gating)
  - id: spur_equation_1
    kind: stretch
    what: >-
      The reference spur of equation (1) recomputed from the measured dI, the reset delay delta,
      the VCO's K_VCO and the loop filter's C2: printed, never gating.
    cite: "UWB synthesizer paper, section 2.1, equation (1)"
    evidence:
      kind: row
      block: loop_beh
      row: spur_dbc
      corners: [typical]
      views: [schematic]
