"""Cross-checks as data: their tolerances in spec/, and whether each one a block declares ran.

Tolerances. A block's cross-check tolerances are the `crosschecks:` section of its spec file
(spec/<block>.yaml); the flow's own (the area of a drawn layout against KLayout's box, which
belongs to no block) are the `crosschecks:` section of spec/flow.yaml. Each entry is
`name: {value: <number>, unit: <str>, reason: <str>}`; `limits` returns {name: value} and
refuses (SpecError) a missing section, an entry without a number, a unit or a reason.

Coverage. A block declares its cross-checks (`CROSSCHECKS` in its module, the block contract
of glasp/cells/__init__.py): {name: bench} or {name: (bench, corners)}. The check `name` must
have a result at every (view, corner) the run's plan (glasp.flow.bench_plan) ran `bench` at,
or at the named `corners` only. `missing` lists each one that has none.
"""
from __future__ import annotations

from pathlib import Path
from typing import Any, Mapping

import yaml

from glasp.spec import SpecError

SECTION = "crosschecks"
ENTRY_FIELDS = ("value", "unit", "reason")
FLOW_SPEC = "flow.yaml"

# a block's declaration: {cross-check: bench} or {cross-check: (bench, corners)}
Declared = Mapping[str, "str | tuple[str, tuple[str, ...]]"]
Plan = Mapping[tuple[str, str], "list[str] | tuple[str, ...]"]


def section_limits(section: Any, where: str) -> dict[str, float]:
    """{name: value} of a `crosschecks:` section read from `where` (a file name, for messages);
    SpecError for a missing or empty section and for an entry without a numeric value, a unit
    or a reason."""
    if not isinstance(section, dict) or not section:
        raise SpecError(f"{where}: no `{SECTION}:` section (each tolerance with value, unit, "
                        "reason)")
    out = {}
    for name, entry in section.items():
        if not isinstance(entry, dict):
            raise SpecError(f"{where}: {SECTION}.{name} is not a mapping of {ENTRY_FIELDS}")
        missing = [f for f in ENTRY_FIELDS if f not in entry]
        if missing:
            raise SpecError(f"{where}: {SECTION}.{name}: missing {', '.join(missing)}")
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{where}: {SECTION}.{name}: value {value!r} is not a number")
        for f in ("unit", "reason"):
            if not isinstance(entry[f], str) or not entry[f].strip():
                raise SpecError(f"{where}: {SECTION}.{name}: {f} must be a non-empty string")
        out[str(name)] = float(value)
    return out


def limits(block: str, path: Path | None = None) -> dict[str, float]:
    """The cross-check tolerances of `block`: {name: value} of the `crosschecks:` section of its
    spec (glasp.spec.load_spec; `path` another spec file of the block)."""
    from glasp.spec import load_spec, spec_path

    spec = load_spec(block, path)
    return section_limits(spec.get(SECTION), Path(path or spec_path(block)).name)


def conditions(block: str, path: Path | None = None) -> dict[str, float]:
    """The bench conditions `block` is specified for (a load, a source's capacitance): {name:
    value} of the `conditions:` section of its spec, each entry with value, unit and reason as
    a tolerance's (section_limits); SpecError for a missing section or a malformed entry."""
    from glasp.spec import load_spec, spec_path

    spec = load_spec(block, path)
    return section_limits(spec.get("conditions"), Path(path or spec_path(block)).name)


def mc_ratio(lim: Mapping[str, float], rec: Mapping[str, Any], full_runs: int) -> float:
    """The Monte Carlo-against-Pelgrom tolerance for the record `rec`: the block's
    `mc_prediction_ratio`, set for its row's sample count `full_runs`; it holds for a record
    of at least that many samples (the long run's too). A record of fewer samples, or one
    that does not say how many, has no tolerance: SpecError (the compare is undecided, never
    a pass)."""
    runs = rec.get("runs")
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < full_runs:
        raise SpecError(f"Monte Carlo record of {runs!r} samples: the Pelgrom compare's "
                        f"tolerance (mc_prediction_ratio) holds for at least {full_runs}")
    return float(lim["mc_prediction_ratio"])


def pelgrom_compare(what: str, unit: str, mc: float | None, pred: float | None,
                    r_max: float) -> list[str]:
    """A Monte Carlo figure `mc` (its name `what`, in `unit`) against the sizing's Pelgrom
    estimate `pred`, within a factor `r_max` either way ([] = agree); either missing (None, or
    an estimate of 0) disagrees."""
    if not pred or mc is None:
        return [f"no Monte Carlo {what} ({mc}) or no Pelgrom estimate ({pred}) to compare"]
    if not 1 / r_max <= mc / pred <= r_max:
        return [f"Monte Carlo {what} {mc:.3f} {unit} vs Pelgrom estimate {pred:.3f} {unit}: "
                f"ratio {mc / pred:.2f} (tolerance a factor {r_max:g} either way)"]
    return []


def flow_limits(path: Path | None = None) -> dict[str, float]:
    """The flow's own cross-check tolerances: {name: value} of spec/flow.yaml's `crosschecks:`
    section (or of the file `path`); SpecError when the file is missing."""
    from glasp import spec as spec_mod

    path = Path(path or spec_mod.SPEC_DIR / FLOW_SPEC)
    if not path.is_file():
        raise SpecError(f"no flow spec: {path} is missing")
    data = yaml.safe_load(path.read_text())
    return section_limits(data.get(SECTION) if isinstance(data, dict) else None, path.name)


def _coverage(bench: str, corners: tuple[str, ...] | None,
              plan: Plan) -> tuple[list[tuple[str, str]], list[str]]:
    """((view, corner) pairs the plan ran `bench` at, restricted to `corners` when given; the
    declared `corners` the plan ran `bench` at in no view)."""
    pairs = [(view, c) for (view, b), cs in plan.items() if b == bench for c in cs
             if corners is None or c in corners]
    ran = {c for _, c in pairs}
    return pairs, [c for c in (corners or ()) if c not in ran]


def left_out(declared: Declared, full_plan: Plan, plan: Plan) -> dict[str, str]:
    """{name: bench} of the cross-checks of `declared` (a block's CROSSCHECKS) whose bench the
    run's form leaves out: the full form's `full_plan` runs it, the run's `plan` nowhere (its
    rows are all `forms: [full]`, glasp.spec.in_form). The run cannot check them and says so
    (the flow's summary, `glasp check`); missing() leaves them to the full form's run. A bench
    the full form does not run either is not left out: missing() reports it."""
    ran = {b for (_, b) in plan}
    full = {b for (_, b) in full_plan}
    out = {}
    for name, how in declared.items():
        bench = how if isinstance(how, str) else how[0]
        if bench in full and bench not in ran:
            out[name] = bench
    return out


def missing(declared: Declared, plan: Plan, xc: Mapping[str, Any]) -> list[str]:
    """One string for each cross-check of `declared` (a block's CROSSCHECKS) that has no result
    in `xc` (the block's crosschecks() output) where the run's `plan` ({(view, bench):
    corners}) ran its bench ([] when every one ran).

    A result is {view: {corner: [disagreements]}}, or a list of disagreements when the check
    covers a single (view, corner). A declared bench the plan never ran, or a declared corner
    it did not run the bench at, is missing too: the check could not run.
    """
    out = []
    for name, how in declared.items():
        bench, corners = (how, None) if isinstance(how, str) else (how[0], tuple(how[1]))
        pairs, unplanned = _coverage(bench, corners, plan)
        if not pairs:
            at = f" at {', '.join(corners)}" if corners else ""
            out.append(f"cross-check {name}: its bench {bench} did not run{at}; no result")
            continue
        out += [f"cross-check {name}: its bench {bench} did not run at {c}; no result"
                for c in unplanned]
        res = xc.get(name)
        if isinstance(res, list) and len(pairs) == 1:
            continue
        for view, corner in pairs:
            got = res.get(view) if isinstance(res, dict) else None
            got = got.get(corner) if isinstance(got, dict) else None
            if not isinstance(got, list):
                out.append(f"cross-check {name}: no result at {view}/{corner} (the {bench} "
                           "bench ran there)")
    return out
