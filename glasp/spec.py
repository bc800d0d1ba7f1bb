"""The spec tables: one file a block (spec/<block>.yaml) plus the corners every block shares
(spec/corners.yaml). Load them, gate figures against them, print them, list what is unmet.

Figures are shaped {view: {corner: {row_key: value}}} with view `schematic` or `extracted`;
the layout area may sit at the top level (`area_um2`) or be passed on its own.
A row with side `max` passes when value <= limit, a row with side `min` when value >= limit.
Every row carries `required` (the customer's figure for it, or null); every binding row also
`frozen` (the ISO date its limit was frozen) and `reason`; a limit more than REQUIRED_FACTOR from
a non-null `required` is refused.

A block whose layout is not drawn yet (glasp.cells.has_layout False; its summary's `layout`
record) has no extracted figures and only an estimated area: check() marks its extracted
entries NOT_MEASURED for LAYOUT_PENDING and flags its area entry `estimate`; unmet() keeps both
in the list with that reason, and load_runs() adds one LAYOUT_PENDING entry per block and kit.
"""
from __future__ import annotations

import hashlib
import json
import math
from datetime import date
from pathlib import Path
from typing import Any, Callable

import yaml

from glasp.cells import LAYOUT_PENDING

PACKAGE_DIR = Path(__file__).resolve().parent
SPEC_DIR = PACKAGE_DIR.parent / "spec"
CORNERS_PATH = SPEC_DIR / "corners.yaml"
FLOW_SPEC_PATH = SPEC_DIR / "flow.yaml"      # the flow's own cross-check tolerances
SOURCE_SUFFIXES = (".py", ".yaml", ".json", ".spice")
VIEWS = ("schematic", "extracted")
SIDES = ("max", "min")
ROW_FIELDS = ("limit", "side", "unit", "measured", "corners", "binding", "required")
BINDING_FIELDS = ("frozen", "reason")
CORNER_FIELDS = ("nmos", "pmos", "supply_scale", "temp_c", "rc")
REQUIRED_FACTOR = 2.0   # a limit sits at most this factor from a non-null `required`, either way
NOT_MEASURED = "not measured"
NOT_RUN = "not run"
OUT_OF_FORM = "not in form"      # an entry a run of a shorter form did not measure (check)
ESTIMATE_MARK = "(estimate)"     # printed after an estimated value in the table
AREA_ESTIMATE = f"area estimated from the sizes (the block's area_estimate); {LAYOUT_PENDING}"


class SpecError(ValueError):
    """The spec file is malformed."""


class RunsError(ValueError):
    """A runs folder that is missing, or a summary.json that cannot be read as one."""


def _digest(files: list[Path], root: Path) -> str:
    """SHA-256 over each file's path relative to `root` and its bytes, in sorted order."""
    h = hashlib.sha256()
    for f in sorted(files, key=lambda p: p.relative_to(root).as_posix()):
        h.update(f.relative_to(root).as_posix().encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()


def spec_path(block: str) -> Path:
    """The spec file of `block`: spec/<block>.yaml."""
    return SPEC_DIR / f"{block}.yaml"


def fingerprints(block: str) -> dict[str, str]:
    """{"spec": digest of the block's spec file, spec/corners.yaml and spec/flow.yaml, "code": digest of the
    package's sources (.py, .yaml, .json)}: a summary written under other ones is from another
    spec or another code."""
    code = [p for p in PACKAGE_DIR.rglob("*") if p.suffix in SOURCE_SUFFIXES and p.is_file()
            and "__pycache__" not in p.parts]
    return {"spec": _digest([spec_path(block), CORNERS_PATH, FLOW_SPEC_PATH], SPEC_DIR),
            "code": _digest(code, PACKAGE_DIR)}


def load_corners() -> dict[str, dict[str, Any]]:
    """The shared corners (spec/corners.yaml) by name, in file order; SpecError for a corner
    without process, supply scale, temperature or RC."""
    corners = yaml.safe_load(CORNERS_PATH.read_text())["corners"]
    for name, c in corners.items():
        missing = [f for f in CORNER_FIELDS if f not in c]
        if missing:
            raise SpecError(f"{CORNERS_PATH.name}: corner {name}: missing {', '.join(missing)}")
    return corners


def load_form(name: str) -> dict[str, Any]:
    """The run form `name` of spec/corners.yaml `forms`: {corners: [...] or "all" (the corners
    of every row that is neither binding nor a `required` figure; "all": every row's own),
    binding_corners: [...] (the binding and the required rows'; default `corners`), extracted:
    "all" (every block measures its rows on the extracted view, the default) or a list of the
    blocks that do (a block of spec/ by name; the others' extracted entries are left out)};
    SpecError for a form it does not name, an unknown key, a corner list that is empty or names
    an unknown corner, or an `extracted` that is neither."""
    data = yaml.safe_load(CORNERS_PATH.read_text())
    forms = data.get("forms") or {}
    if name not in forms:
        raise SpecError(f"no run form {name!r} in {CORNERS_PATH.name}; known: {', '.join(forms)}")
    form = dict(forms[name])
    unknown = set(form) - {"corners", "binding_corners", "extracted"}
    if unknown or "corners" not in form:
        raise SpecError(f"{CORNERS_PATH.name}: form {name}: keys {sorted(form)}; a form has "
                        "`corners` and may have `binding_corners` and `extracted`, nothing else")
    form.setdefault("binding_corners", form["corners"])
    form.setdefault("extracted", "all")
    ext = form["extracted"]
    if ext != "all" and not (isinstance(ext, list) and all(
            isinstance(b, str) and b and (SPEC_DIR / f"{b}.yaml").is_file() for b in ext)):
        raise SpecError(f"{CORNERS_PATH.name}: form {name}: extracted {ext!r} is neither 'all' "
                        f"nor a list of blocks of {SPEC_DIR.name}/")
    for key in ("corners", "binding_corners"):
        corners = form[key]
        if corners != "all" and (not isinstance(corners, list) or not corners
                                 or set(corners) - set(data["corners"])):
            raise SpecError(f"{CORNERS_PATH.name}: form {name}: {key} {corners!r} are not 'all' "
                            f"or a list of known corners")
    return form


def in_form(spec: dict[str, Any], form: str) -> dict[str, Any]:
    """`spec` as a run of `form` measures it: each row at the form's corners only (its
    `binding_corners` for a binding row or one with a `required` figure, its `corners` for any
    other, and every corner the
    row's bench runs at anyway for another row), rows whose `forms` field (default: every
    form) leaves the form out dropped, and a row whose corners all fall outside the form
    dropped (the area row, which has none, stays). A form whose `extracted` list leaves the
    block out drops the extracted view from every row (its `views` then name the others)."""
    import copy

    f = load_form(form)
    out = copy.deepcopy(spec)
    out["form"] = form
    rows = {k: r for k, r in out["rows"].items() if form in r.get("forms", [form])}

    def corners_of(r: dict[str, Any]) -> Any:
        held = r.get("binding") or r.get("required") is not None
        return f["binding_corners"] if held else f["corners"]

    keep = {k: None if corners_of(r) == "all" else set(corners_of(r)) for k, r in rows.items()}
    ran: dict[str, set[str]] = {}          # bench -> corners it runs at in this form
    for k, r in rows.items():
        if r.get("bench"):
            ran.setdefault(r["bench"], set()).update(
                c for c in r["corners"] if keep[k] is None or c in keep[k])
    out["rows"] = {}
    for k, r in rows.items():
        if keep[k] is not None and r["corners"]:
            also = ran.get(r.get("bench"), set())
            r["corners"] = [c for c in r["corners"] if c in keep[k] or c in also]
            if not r["corners"]:
                continue
        if f["extracted"] != "all" and spec.get("block") not in f["extracted"]:
            r["views"] = [v for v in r.get("views", VIEWS) if v != "extracted"]
        out["rows"][k] = r
    return out


def form_names() -> list[str]:
    """The names of the run forms of spec/corners.yaml `forms`, in file order."""
    return list(yaml.safe_load(CORNERS_PATH.read_text()).get("forms") or {})


def _check_row(key: str, row: dict[str, Any], corners: dict[str, Any],
               forms: list[str] | None = None) -> None:
    """SpecError for a row that lacks a field (binding rows also `frozen` and `reason`), names
    an unknown side or corner, whose `forms` (when present) is not a non-empty list of distinct
    names of `forms` (default form_names()), or whose limit sits more than REQUIRED_FACTOR from
    its non-null `required`. `frozen` becomes an ISO date string."""
    need = ROW_FIELDS + (BINDING_FIELDS if row.get("binding") else ())
    missing = [f for f in need if f not in row]
    if missing:
        raise SpecError(f"spec row {key}: missing {', '.join(missing)}")
    if row["side"] not in SIDES:
        raise SpecError(f"spec row {key}: side {row['side']!r} is not one of {SIDES}")
    unknown = [c for c in row["corners"] if c not in corners]
    if unknown:
        raise SpecError(f"spec row {key}: unknown corners {unknown}")
    if "forms" in row:      # a mistyped or empty list would drop the row from every run
        known = form_names() if forms is None else forms
        f = row["forms"]
        if not isinstance(f, list) or not f or any(
                not isinstance(n, str) or n not in known for n in f) or len(set(f)) != len(f):
            raise SpecError(f"spec row {key}: forms {f!r} is not a non-empty list of distinct "
                            f"run forms of {CORNERS_PATH.name} ({', '.join(known)})")
    if row["required"] is not None:
        lo, hi = sorted((float(row["required"]) / REQUIRED_FACTOR,
                         float(row["required"]) * REQUIRED_FACTOR))
        if not lo <= float(row["limit"]) <= hi:
            raise SpecError(f"spec row {key}: limit {row['limit']:g} is more than a factor "
                            f"{REQUIRED_FACTOR:g} from the required {row['required']:g}")
    if row["binding"]:
        try:
            row["frozen"] = date.fromisoformat(str(row["frozen"])).isoformat()
        except ValueError as exc:
            raise SpecError(f"spec row {key}: frozen {row['frozen']!r} is no ISO date") from exc
        if not isinstance(row["reason"], str) or not row["reason"].strip():
            raise SpecError(f"spec row {key}: binding rows need a reason")


def load_spec(block: str, path: Path | None = None) -> dict[str, Any]:
    """The spec of `block` (spec/<block>.yaml, or the file `path`) with the shared corners
    merged in: `block`, `views`, `corners` and `rows` (by key; each row also carries its `key`),
    checked for shape (SpecError)."""
    path = Path(path or spec_path(block))
    if not path.is_file():
        raise SpecError(f"no spec of block {block!r}: {path} is missing")
    spec = yaml.safe_load(path.read_text())
    if not isinstance(spec, dict) or spec.get("block") != block:
        raise SpecError(f"{path}: not the spec of block {block!r}")
    if "corners" in spec:
        raise SpecError(f"{path}: the corners belong in {CORNERS_PATH.name} (shared)")
    spec["corners"] = load_corners()
    forms = form_names()
    for key, row in spec["rows"].items():
        _check_row(key, row, spec["corners"], forms)
        row["key"] = key
    return spec


def margin(row: dict[str, Any], value: float) -> float:
    """Distance of `value` inside the limit, in the row's unit (negative: outside)."""
    lim = float(row["limit"])
    if row["side"] == "max":
        return lim - value
    if row["side"] == "min":
        return value - lim
    raise SpecError(f"spec row {row.get('key')}: side {row['side']!r} is not one of {SIDES}")


def gate(row: dict[str, Any], value: float | None) -> bool:
    """True when `value` meets the row (a limit value itself passes); None or NaN fails."""
    if value is None or not math.isfinite(float(value)):
        return False
    return margin(row, float(value)) >= 0.0


def _entry(block: str, kit: str, view: str, corner: str, row: dict[str, Any],
           value: Any, why: str = NOT_MEASURED) -> dict[str, Any]:
    """One table entry: value, limit, margin and status of one row of `block` at one kit,
    view and corner; a missing value's reason is the row's `pending`, else `why`."""
    ok = value is not None
    status = NOT_MEASURED if not ok else ("pass" if gate(row, value) else "fail")
    reason = row.get("pending", why) if not ok else ""
    return {"block": block, "kit": kit, "view": view, "corner": corner, "key": row["key"],
            "value": float(value) if ok else None, "limit": float(row["limit"]),
            "side": row["side"], "unit": row["unit"], "required": row.get("required"),
            "margin": margin(row, float(value)) if ok else None,
            "status": status, "binding": bool(row["binding"]), "reason": reason}


def check(figures: dict[str, Any], kit: Any, spec: dict[str, Any],
          area_um2: float | None = None, layout_drawn: bool = True,
          form: str = "full") -> list[dict[str, Any]]:
    """Rows (value, limit, margin, pass/fail) for every row of the block's `spec`, view and
    corner of one kit. The area row (`area_um2` in um2, no corners) is a layout figure.

    Without a drawn layout (`layout_drawn` False) every `extracted` entry is NOT_MEASURED with
    reason LAYOUT_PENDING, and the area entry, gated on the block's estimate, carries
    `estimate` True and reason AREA_ESTIMATE (entries of a drawn layout carry no such flag).
    A run of another form than `full` (load_form, the summary's inputs.form) did not measure
    the corners and rows outside its form: their entries have status OUT_OF_FORM (never a
    pass; unmet() lists a binding row with one as not measured, print_report also lists them
    beside the unmet list by row and corner).

    `kit` is a Kit or a kit name. Also accepts the call form check(spec, kit, figures, area_um2).
    """
    if "rows" in figures and "corners" in figures and "rows" not in spec:
        figures, spec = spec, figures
    kit_name = kit if isinstance(kit, str) else kit.name
    area = area_um2 if area_um2 is not None else figures.get("area_um2")
    inside = in_form(spec, form)["rows"]
    out = []
    for key, row in spec["rows"].items():
        if row["corners"]:
            keep = inside[key]["corners"] if key in inside else []
            views = inside[key].get("views", VIEWS) if key in inside else []
            for view in row.get("views", VIEWS):
                for corner in (c for c in row["corners"] if c not in keep or view not in views):
                    e = _entry(spec["block"], kit_name, view, corner, row, None)
                    e.update(status=OUT_OF_FORM, reason=f"not run in the {form} form "
                                                        "(make flow runs it)")
                    out.append(e)
            if key not in inside:
                continue
            row = inside[key]
        if not row["corners"]:
            value = area if key == "area_um2" and not row.get("pending") else None
            entry = _entry(spec["block"], kit_name, "layout", "-", row, value,
                           NOT_MEASURED if layout_drawn else LAYOUT_PENDING)
            if not layout_drawn and value is not None:
                entry.update(estimate=True, reason=AREA_ESTIMATE)
            out.append(entry)
            continue
        for view in row.get("views", VIEWS):
            lost = view == "extracted" and not layout_drawn
            vfig = {} if lost else figures.get(view) or {}
            for corner in row["corners"]:
                value = None if row.get("pending") else (vfig.get(corner) or {}).get(key)
                out.append(_entry(spec["block"], kit_name, view, corner, row, value,
                                  LAYOUT_PENDING if lost else NOT_MEASURED))
    return out


def unmet(rows: list[dict[str, Any]], spec: dict[str, Any]) -> list[dict[str, str]]:
    """The binding rows of the block's `spec` not yet met (all kits together, from the rows
    check() gave), each with the block, the row key and the reason. A row is met only when every
    one of its entries passes: an entry not measured (NOT_MEASURED, or OUT_OF_FORM: outside the
    run's form) never meets it, and neither does
    an estimate (entry `estimate`). The entries not measured are named by count, kit/view,
    corners and reason (e.g. LAYOUT_PENDING, "not run in the short form")."""
    block = spec["block"]
    out = []
    for key, srow in spec["rows"].items():
        mine = [r for r in rows if r["key"] == key and r["binding"] and r["block"] == block]
        if not srow["binding"] or (mine and all(r["status"] == "pass" and not r.get("estimate")
                                                for r in mine)):
            continue
        if srow.get("pending"):
            out.append({"block": block, "key": key, "reason": srow["pending"]})
            continue
        fails = [r for r in mine if r["status"] == "fail"]
        missing = [r for r in mine if r["status"] in (NOT_MEASURED, OUT_OF_FORM)]
        parts = []
        if fails:
            worst = min(fails, key=lambda r: r["margin"])
            parts.append(f"fails at {len(fails)} of {len(mine)} (worst {worst['kit']}/"
                         f"{worst['view']}/{worst['corner']}: {worst['value']:.4g} {srow['unit']}"
                         f" vs {srow['side']} {float(srow['limit']):g})")
        by_reason: dict[str, list[dict[str, Any]]] = {}
        for r in missing:
            by_reason.setdefault(r["reason"], []).append(r)
        for why, these in sorted(by_reason.items()) or ([(NOT_MEASURED, [])] if not mine else []):
            where = sorted({f"{r['kit']}/{r['view']}" for r in these}) or ["everywhere"]
            at = sorted({r["corner"] for r in these if r["status"] == OUT_OF_FORM})
            tail = "" if why == NOT_MEASURED else f": {why}"
            parts.append(f"not measured at {len(these)} ({', '.join(where)}"
                         f"{' at ' + ', '.join(at) if at else ''}){tail}")
        est = [r for r in mine if r.get("estimate")]
        if est:
            vals = ", ".join(f"{r['kit']} {r['value']:.4g} {srow['unit']}" for r in est)
            parts.append(f"only estimated ({vals}): {LAYOUT_PENDING}")
        out.append({"block": block, "key": key, "reason": "; ".join(parts)})
    return out


def format_table(rows: list[dict[str, Any]]) -> str:
    """The rows as a fixed-width text table, the required figure beside every limit; an entry
    with status NOT_RUN is one line for its block and kit."""
    head = f"{'block':10s} {'kit':7s} {'view':10s} {'corner':14s} {'row':20s} {'value':>10s} " \
           f"{'limit':>12s} {'required':>8s} {'margin':>10s}  status"
    lines = [head, "-" * len(head)]
    for r in rows:
        if r["status"] == NOT_RUN:
            lines.append(f"{r['block']:10s} {r['kit']:7s} {'-':10s} {'-':14s} {'-':20s} {'-':>10s} "
                         f"{'-':>12s} {'-':>8s} {'-':>10s}  {NOT_RUN}")
            continue
        val = "-" if r["value"] is None else f"{r['value']:.4g}"
        val += f" {ESTIMATE_MARK}" if r.get("estimate") else ""
        mar = "-" if r["margin"] is None else f"{r['margin']:+.4g}"
        lim = f"{'<=' if r['side'] == 'max' else '>='}{r['limit']:g} {r['unit']}"
        status = r["status"] + ("" if r["binding"] else " (info)")
        req = "-" if r.get("required") is None else f"{r['required']:g}"
        lines.append(f"{r['block']:10s} {r['kit']:7s} {r['view']:10s} {r['corner']:14s} "
                     f"{r['key']:20s} {val:>10s} {lim:>12s} {req:>8s} {mar:>10s}  {status}")
    return "\n".join(lines)


def format_unmet(items: list[dict[str, str]]) -> str:
    """The unmet list as text: `block/row: reason` for rows, `block/kit: reason` for runs."""
    if not items:
        return "unmet binding rows: none"
    return "\n".join(["unmet binding rows:"] + [
        f"  {u['block'] + '/' if 'block' in u else ''}{u['key']}: {u['reason']}" for u in items])


def load_runs(runs: Path, kits: tuple[str, ...] | None = None,
              blocks: tuple[str, ...] | None = None) -> tuple[list[dict[str, Any]], list[dict[str, str]]]:
    """The current summaries under `runs`/KIT/BLOCK/summary.json, and one unmet entry for each
    kit and block (default: every known kit and block) that has no current summary (missing, or
    written under another spec or code: fingerprints), whose sign-off failed or whose
    cross-checks disagree; one entry LAYOUT_PENDING for each kit and block whose layout is not
    drawn (glasp.cells.has_layout) but for a behavioural block (glasp.cells.is_behavioural:
    never drawn), whatever its summary; then the listed misses of the tests
    (load_misses).

    Raises RunsError for a missing folder or a summary that is not a readable glasp summary.
    """
    from glasp.cells import BLOCKS, block_module, has_layout, is_behavioural
    from glasp.kits import known_kits

    runs = Path(runs)
    if not runs.is_dir():
        raise RunsError(f"runs folder {runs} does not exist (run `make flow` first)")
    summaries, not_run = [], []
    for block in blocks or BLOCKS:
        now = fingerprints(block)
        drawn = has_layout(block_module(block))
        waits = not drawn and not is_behavioural(block_module(block))
        for kit in kits or tuple(known_kits()):
            key = f"{block}/{kit}"
            s, whys = _current(runs / kit / block / "summary.json", block, kit, now, drawn)
            summaries += [s] if s is not None else []
            not_run += [{"key": key, "reason": why} for why in whys]
            not_run += [{"key": key, "reason": LAYOUT_PENDING}] if waits else []
    return summaries, not_run + load_misses(runs)


MISSES_DIR = "misses"     # <runs>/misses/*.json: the test suite's listed misses (tests/misses.py)
MISS_FIELDS = ("test", "what", "evidence")


def load_misses(runs: Path) -> list[dict[str, str]]:
    """The listed misses recorded under `runs`/misses (one JSON file a test case: an object of
    exactly `test`, `what` and `evidence`, each a non-empty string), each an unmet entry
    `test miss <test>`. RunsError for anything else in that folder (a file that is not one, a
    half-written `.tmp` left by a writer that stopped, a folder): a miss that cannot be read
    would hide a failing test."""
    out = []
    folder = Path(runs) / MISSES_DIR
    if folder.exists() and not folder.is_dir():
        raise RunsError(f"{folder}: not a folder of listed misses")
    for f in sorted(folder.iterdir()) if folder.is_dir() else []:
        try:
            if not f.is_file() or f.suffix != ".json" or f.name.startswith("."):
                raise ValueError("not a miss file (<name>.json)")
            m = json.loads(f.read_text())
            if not isinstance(m, dict) or sorted(m) != sorted(MISS_FIELDS) or any(
                    not isinstance(m[k], str) or not m[k].strip() for k in MISS_FIELDS):
                raise ValueError(f"not an object of non-empty strings {', '.join(MISS_FIELDS)}")
        except (OSError, UnicodeDecodeError, ValueError) as exc:
            raise RunsError(f"{f}: not a listed miss ({exc})") from exc
        out.append({"key": f"test miss {m['test']}", "reason": f"{m['what']} ({m['evidence']})"})
    return out


XC_LISTED = 6    # cross-check disagreements a summary's unmet entry quotes (then "and N more")


def _current(path: Path, block: str, kit: str, now: dict[str, str], drawn: bool = True
             ) -> tuple[dict[str, Any] | None, list[str]]:
    """(the summary at `path` if it is current, the reasons it is not met as a run: not current,
    its layout sign-off failed or its state is missing, its cross-checks disagree); `now` are
    the block's fingerprints, `drawn` whether the block has a layout (then its sign-off must
    have passed). RunsError for a summary that cannot be read as one."""
    if not path.is_file():
        return None, [f"{NOT_RUN}: no {path}"]
    try:
        s = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise RunsError(f"{path}: corrupt summary ({exc})") from exc
    if not isinstance(s, dict) or s.get("kit") != kit or s.get("block") != block \
            or not isinstance(s.get("figures"), dict):
        raise RunsError(f"{path}: not a glasp summary of {block}/{kit}")
    old = [k for k in ("spec", "code") if (s.get("fingerprints") or {}).get(k) != now[k]]
    if old:
        return None, [f"{NOT_RUN} at this {' and '.join(old)}: "
                      f"{path} is from another {' and '.join(old)}"]
    whys = []
    state = s.get("signoff_state")
    if state is None or "crosschecks_agree" not in s:
        whys.append(f"summary {path} has no sign-off state or cross-check verdict")
    elif drawn and not (state == "passed" and s.get("signoff_passed") is True):
        whys.append(f"sign-off {state} ({path})")
    bad = list(s.get("crosscheck_disagreements") or [])
    if bad or s.get("crosschecks_agree") is False:
        more = f"; and {len(bad) - XC_LISTED} more" if len(bad) > XC_LISTED else ""
        whys.append(f"cross-checks disagree ({len(bad)}): " + "; ".join(bad[:XC_LISTED]) + more)
    return s, whys


def print_report(summaries: list[dict[str, Any]], not_run: list[dict[str, str]] | None = None,
                 out: Callable[[str], None] = print,
                 specs: dict[str, dict[str, Any]] | None = None,
                 requirements: list[dict[str, Any]] | None = None) -> list[dict[str, Any]]:
    """Print the table of every block on every kit (known blocks and kits, and any other a
    summary names; a pair without a summary is one NOT_RUN line) and the ONE unmet list: each
    block's binding rows not met (failing, or not measured: a row or corner the run's form left
    out included, unmet()), then each kit and block with no current summary (`not_run`),
    then each gating entry of spec/requirements.yaml not satisfied (`requirements`, as
    glasp.requirements.evaluate gives them: `requirement <id>: <reason>`). After the list, the
    count of satisfied entries and the stretch entries (printed, never in the list); without
    `requirements` a line says they were not evaluated, so an empty list is never the whole
    requirement. Last, what runs of a shorter form did not measure or check, by row and corner
    (format_out_of_form, format_crosschecks_out_of_form).

    `summaries` are flow summaries (keys block, kit, figures, area_um2, and `layout`: a summary
    whose layout is not drawn is checked as such); `specs` overrides the spec of a block
    (default load_spec(block)). Returns the table entries.
    """
    from glasp.cells import BLOCKS
    from glasp.kits import known_kits

    blocks = list(BLOCKS) + sorted({s["block"] for s in summaries} - set(BLOCKS))
    kits = list(known_kits()) + sorted({s["kit"] for s in summaries} - set(known_kits()))
    rows, items = [], []
    for block in blocks:
        spec = (specs or {}).get(block) or load_spec(block)
        mine = []
        for kit in kits:
            got = [s for s in summaries if s["block"] == block and s["kit"] == kit]
            for s in got:
                mine += check(s.get("figures") or {}, kit, spec, s.get("area_um2"),
                              layout_drawn=(s.get("layout") or {}).get("drawn", True),
                              form=(s.get("inputs") or {}).get("form", "full"))
            if not got:
                mine.append({"block": block, "kit": kit, "status": NOT_RUN})
        rows += mine
        items += unmet([r for r in mine if r["status"] != NOT_RUN], spec)
    reqs = [{"key": f"{REQUIREMENT} {r['id']}", "reason": r["reason"]}
            for r in requirements or [] if r["gating"] and not r["satisfied"]]
    out(format_table(rows))
    out("")
    out(format_unmet(items + list(not_run or []) + reqs))
    out("")
    out(format_requirements(requirements))
    apart = "\n".join(x for x in (format_out_of_form(rows),
                                   format_crosschecks_out_of_form(summaries)) if x)
    if apart:
        out("")
        out(apart)
    return rows


def format_out_of_form(rows: list[dict[str, Any]]) -> str:
    """What runs of a shorter form did not measure (entries OUT_OF_FORM), one line a block and
    kit: the binding rows with the corners left out of each (each binding row is also in the
    unmet list), then the information rows; "" when every run was of the full form."""
    by: dict[tuple[str, str], list[dict[str, Any]]] = {}
    for r in rows:
        if r["status"] == OUT_OF_FORM:
            by.setdefault((r["block"], r["kit"]), []).append(r)
    if not by:
        return ""
    lines = ["not measured in these runs' form (never a pass: the binding rows are in the unmet "
             "list; make flow's full form measures them):"]
    for (block, kit), these in sorted(by.items()):
        groups = []
        for label, binding in (("binding rows", True), ("information rows", False)):
            at: dict[str, set[str]] = {}
            for r in these:
                if r["binding"] == binding:
                    at.setdefault(r["key"], set()).add(r["corner"])
            if at:
                groups.append(f"{label}: " + "; ".join(
                    f"{k} at {', '.join(sorted(cs))}" for k, cs in sorted(at.items())))
        lines.append(f"  {block}/{kit} ({len(these)} entries): {'; '.join(groups)}")
    return "\n".join(lines)


def format_crosschecks_out_of_form(summaries: list[dict[str, Any]]) -> str:
    """The cross-checks runs of a shorter form could not make (each summary's
    `crosschecks_out_of_form`, glasp.crosscheck.left_out), one line a block and kit; "" when
    there are none."""
    lines = [f"  {s['block']}/{s['kit']}: cross-checks " + "; ".join(
        f"{name} ({why})" for name, why in sorted(s["crosschecks_out_of_form"].items()))
        for s in sorted(summaries, key=lambda s: (s["block"], s["kit"]))
        if s.get("crosschecks_out_of_form")]
    if not lines:
        return ""
    return "\n".join(["not checked in these runs' form (make flow's full form checks them; "
                      "never a pass):", *lines])


REQUIREMENT = "requirement"      # the key prefix of a requirement entry in the unmet list


def format_requirements(requirements: list[dict[str, Any]] | None) -> str:
    """The line after the unmet list: how many gating entries of spec/requirements.yaml are
    satisfied (or that they were not evaluated), then each stretch entry with its state."""
    if requirements is None:
        return "requirements (spec/requirements.yaml): not evaluated"
    gating = [r for r in requirements if r["gating"]]
    lines = [f"requirements (spec/requirements.yaml): {sum(r['satisfied'] for r in gating)} "
             f"of {len(gating)} satisfied"]
    stretch = [r for r in requirements if not r["gating"]]
    if stretch:
        lines.append("stretch (printed, never in the unmet list):")
        lines += [f"  {r['id']}: {'satisfied' if r['satisfied'] else r['reason']}" for r in stretch]
    return "\n".join(lines)
