# A block spec written for the tests: one binding row on the min side (value >= limit passes),
# one information row on the max side. Not a block of the project (no glasp/cells module).
block: min_case
views: [schematic, extracted]

rows:
  gain_db:
    bench: ac
    limit: 40.0
    side: min
    unit: dB
    measured: "test row: a figure that must stay at or above its limit"
    corners: [typical, slow]
    views: [schematic]
    binding: true
    required: 40.0
    frozen: "2026-12-17"
    reason: "test case for the min side"

  noise_uv:
    bench: ac
    limit: 10.0
    side: max
    unit: uV
    measured: "test row: information only"
    corners: [typical]
    binding: false
    required: null
