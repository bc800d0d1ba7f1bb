# Milestone 1

## Frozen limits

The binding rows of every block, as frozen at milestone 1. `tests/test_spec.py` parses this
table and compares it with `spec/<block>.yaml`: a limit, unit, side, brief, date or reason that
changes in one and not the other fails the tests.

| block | row | limit | unit | side | brief | frozen | reason |
|---|---|---|---|---|---|---|---|
| cp_core | mismatch_pct | 1.0 | % | max | 1.0 | 2026-12-17 | brief figure kept at milestone 1; docs/milestone1.md |
| cp_core | deviation_pct | 5.0 | % | max | 5.0 | 2026-12-17 | brief figure kept at milestone 1; docs/milestone1.md |
| cp_core | inl_ps | 50.0 | ps | max | 50.0 | 2026-12-17 | brief figure kept at milestone 1; docs/milestone1.md |
| cp_core | monotonic_skew_ps | 10.0 | ps | max | 10.0 | 2026-12-17 | brief figure kept at milestone 1; docs/milestone1.md |
| cp_core | mc_3sigma_pct | 2.0 | % | max | 2.0 | 2026-12-17 | brief figure kept at milestone 1; docs/milestone1.md |
| cp_core | area_um2 | 5000.0 | um2 | max | 5000.0 | 2026-12-17 | brief figure kept at milestone 1; docs/milestone1.md |
