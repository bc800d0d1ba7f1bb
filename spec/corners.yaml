# Glasp corners, shared by every block (glasp.spec.load_spec merges them into each block's spec).
#
# Process per device type, supply as a fraction of the kit's nominal supply, temperature in C,
# and the extraction RC that goes with the corner. Each kit maps the (nmos, pmos) process pair
# to its own model sections (glasp/kits/*.yaml `corners:`), and glasp.kits.load_kit builds
# Kit.corners from this list.
# Extraction RC: for now ONE nominal RC extraction per kit goes with every corner (rc: nominal).
corners:
  typical:       {nmos: typical, pmos: typical, supply_scale: 1.0, temp_c: 27, rc: nominal}
  slow:          {nmos: slow, pmos: slow, supply_scale: 0.9, temp_c: 125, rc: nominal}
  fast:          {nmos: fast, pmos: fast, supply_scale: 1.1, temp_c: -40, rc: nominal}
  slow_n_fast_p: {nmos: slow, pmos: fast, supply_scale: 1.0, temp_c: 27, rc: nominal}
  fast_n_slow_p: {nmos: fast, pmos: slow, supply_scale: 1.0, temp_c: 27, rc: nominal}

# Run forms: the corners and rows a run measures. `full` (make flow) measures every row at every
# corner it names. `short` is CI's form: the rows the requirement names (a `required` figure) at
# the corners it names, typical and the two extremes (`required_corners`), every other row at
# typical (`corners`), so that every bench but those left out below still runs; a bench named in
# `bench_corners` (its rows, and the bench where it runs as another's cross-check) at those
# corners instead: the 40-sample Monte Carlo (`mc`) at typical, its row's own sample count,
# where at three corners it took over half of the regulated pump's short-form run time
# (measured: 318 of 567 s of deck time on SKY130, 258 of 530 s on SG13G2), and the charge bench
# that cross-checks the DC figures (`charge`, the next largest: 106 and 144 s) at typical, and
# the Monte Carlo benches at 10 samples (`samples`; on this machine CI took 1322 s at 08fe258
# with 40); rows marked `forms: [full]` are left out: the 200-sample Monte Carlo. The rest stays
# in make flow; `glasp check` says which corners and rows a short run did not measure
# (glasp.spec), never as a pass. CI's ceiling is 40 minutes on 2 cores; the regulated pump's
# start-up, filter and floor benches, left to make flow from dba0b67 to meet an earlier 20-minute
# aim, run in the short form again at typical (their decks, both kits at typical, took about 132,
# 132 and 46 s of CI's two shared cores at 14da15c).
forms:
  full: {corners: all}
  short:
    required_corners: [typical, slow, fast]
    corners: [typical]
    bench_corners: {mc: [typical], charge: [typical]}
    # a short fixed-seed Monte Carlo: each Monte Carlo bench draws `samples` samples at the
    # full form's fixed seeds; the rows it measures need their own count (the
    # requirement's 40 runs), so a short run lists them apart as not measured, never a pass,
    # and its cross-checks compare at the short count's tolerance
    samples: {mc: 10, amp_mc: 10}
