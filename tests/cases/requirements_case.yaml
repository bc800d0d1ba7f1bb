# A requirements file written for the tests (tests/test_requirements.py): for each kind one entry
# the planted runs folder satisfies (`*_met`) and one it does not (`*_unmet`), and one stretch
# entry. The blocks are the project's; the planted summaries and campaigns are the tests' own.
requirements:
  - id: row_met
    kind: row
    block: cp_core
    row: area_um2
    corners: []
    views: [layout]
    what: "test: the drawn area inside its row"

  - id: row_unmet
    kind: row
    block: cp
    row: mismatch_pct
    corners: [typical, slow, fast]
    views: [schematic]
    what: "test: a figure past its row at one or two corners"
    cite: "UWB synthesizer paper, section 2.1, figure 4"

  - id: view_met
    kind: view
    block: cp_core
    views: [layout, drc, lvs, rings, extraction]
    what: "test: a drawn layout, clean and extracted"

  - id: view_extracted_unmet
    kind: view
    block: cp_core
    views: [extracted]
    what: "test: cp_core's extracted figures, none to show (its binding rows with corners are pending)"

  - id: view_unmet
    kind: view
    block: cp
    views: [layout, drc, lvs]
    what: "test: a block without a layout"

  - id: block_unmet
    kind: block
    block: no_such_block
    what: "test: a block not built yet"
    planned: "a block the tests never build"

  - id: fault_met
    kind: fault
    block: cp_core
    gate: "ring check: 1 error"
    match: "guard ring removed"
    what: "test: a fault its campaign caught"

  - id: fault_unmet
    kind: fault
    block: cp_core
    gate: "DRC fails (each deck)"
    match: "layout: track gap"
    what: "test: a fault its campaign missed"

  - id: bench_met
    kind: bench
    block: cp_core
    bench: dc
    corners: [typical]
    views: [schematic]
    what: "test: a bench the summary records"

  - id: test_met
    kind: test
    test: tests/test_requirements.py::test_a_planted_test_entry_reads_the_junit_report
    what: "test: a test the report shows passed"

  - id: spur_stretch
    kind: stretch
    what: "test: a stretch entry, printed and never gating"
    evidence:
      kind: block
      block: no_such_block
      planned: "a block the tests never build"
