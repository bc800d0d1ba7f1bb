# Glasp corners, shared by every block (glasp.spec.load_spec merges them into each block's spec).
#
# Process per device type, supply as a fraction of the kit's nominal supply, temperature in C,
# and the extraction RC that goes with the corner. Each kit maps the (nmos, pmos) process pair
# to its own model sections (glasp/kits/*.yaml `corners:`), and glasp.kits.load_kit builds
# Kit.corners from this list.
# Extraction RC (a name each kit maps to a Magic extract style, glasp/kits/*.yaml `extraction:
# rc:`, R and C together): paired the way a designer pairs them, so that each extreme corner
# is a real extreme. Slow silicon (slow devices, low supply, hot) with the high-RC wiring
# (ngspice(hrhc): high sheet and contact resistance, high capacitance) makes the slowest and
# most IR-starved corner; fast silicon with the low-RC wiring (ngspice(lrlc)) the fastest and
# least damped one; typical and the two cross corners, whose point is the NMOS/PMOS skew and
# not the wiring, with the nominal extraction.
corners:
  typical:       {nmos: typical, pmos: typical, supply_scale: 1.0, temp_c: 27, rc: nominal}
  slow:          {nmos: slow, pmos: slow, supply_scale: 0.9, temp_c: 125, rc: high_rc}
  fast:          {nmos: fast, pmos: fast, supply_scale: 1.1, temp_c: -40, rc: low_rc}
  slow_n_fast_p: {nmos: slow, pmos: fast, supply_scale: 1.0, temp_c: 27, rc: nominal}
  fast_n_slow_p: {nmos: fast, pmos: slow, supply_scale: 1.0, temp_c: 27, rc: nominal}

# Run forms: the corners and rows a run measures. `full` (make flow) measures every row at every
# corner it names. `short` is CI's form (issue 24): every binding row, and every row with a
# `required` figure, at typical and the two extreme corners (`binding_corners`), every other
# row at typical (`corners`), and wherever its bench runs for one of those; the Monte Carlo benches draw their rows' own sample count (the
# requirement's 40 runs), so every bench runs. Rows marked `forms: [full]` are left out (the
# 200-sample Monte Carlo), and so are the cross corners; both stay in make flow, and `glasp
# check` says which corners and rows a short run did not measure (glasp.spec), never as a pass.
# CI's ceiling is 40 minutes on 2 cores.
forms:
  full: {corners: all}
  short:
    binding_corners: [typical, slow, fast]
    corners: [typical]
    # The extracted view: the blocks listed measure their rows on it (the plain pump: its
    # extracted DC and charge benches take about 3 CPU-minutes a kit); every other block's
    # extracted entries are not run in this form (make flow runs them, glasp check lists them
    # as not measured). The regulated pump's extracted benches cost 3 to 10 times its
    # schematic's: on SKY130, with its resistor network (47633 resistors on 30088 nodes from
    # Magic, 33880 on 1869 reduced), its DC and charge benches alone took 4240 CPU-seconds at
    # typical, slow and fast (make test at f5baccc, 2026-12-19), more than CI's 60 minutes on 2
    # cores hold beside the rest. Each drawn block is still extracted at the form's corners
    # (sign-off: settings, device count, whole nets).
    extracted: [cp_core]
