# Glasp flow: the cross-check tolerances that belong to no block (glasp.flow reads them here,
# glasp.crosscheck.flow_limits). Each with its value, unit and reason. A block's own
# cross-check tolerances are the `crosschecks:` section of its spec file.
crosschecks:
  area_rel:
    value: 0.01
    unit: "fraction of KLayout's area"
    reason: >-
      The boundary layer is drawn as the bounding box of everything: KLayout's own box of the
      cell must give the same area; 1 % catches a missing shape or a unit slip, not grid
      rounding.
