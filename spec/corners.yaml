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
