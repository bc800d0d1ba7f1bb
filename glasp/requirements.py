"""The requirement as data: spec/requirements.yaml holds one entry a requirement of the product,
each with what satisfies it; `glasp check` prints every entry not yet satisfied in the ONE unmet
list (glasp.spec.print_report). Load and check the file (load_requirements), decide each entry
from the evidence the project writes (evaluate).

Every entry has `id` (unique), `kind`, `what` (the requirement in words) and optionally `cite`
(the reference by title and section, equation or figure), `kits` (default: every known kit) and
`planned` (what is still to be built). Kinds, their fields and what satisfies them on each kit:

  block  (block)              the block is in glasp.cells.BLOCKS and its current summary on the
                              kit has a drawn layout whose sign-off passed, cross-checks that
                              agree, and every binding row of its spec met (glasp.spec.check,
                              unmet): measured at every corner the spec names, so a run of a
                              shorter form never satisfies it
  view   (block, views)       from the current summary: `layout` drawn, `drc` every deck at 0,
                              `lvs` match, `rings` 0 unringed, `extraction` an extracted netlist,
                              `extracted` a figure for every binding row at every corner it
                              names (a pending row, or a corner outside the run's form, shows
                              none; a spec with no such row has nothing to show: never
                              satisfied)
  row    (block, row,         the current summary meets the block's binding spec row at every
          corners, views)     named corner in every named view, measured (the `layout` view: the
                              area of a drawn layout, never an estimate); the extracted view of a
                              layout whose sign-off passed; cross-checks agree
  fault  (block, gate,        the block's fault campaign on the kit (campaign.json under
          match)              RUNS/KIT/faults/BLOCK or RUNS/faults/KIT/BLOCK, written under the
                              current spec and code) has a fault row with that gate whose label
                              contains `match`, every such row CAUGHT, a control row of
                              the same gate (gate_subject) and every control caught
  bench  (block, bench,       the bench is one of the block's BENCHES (or CROSSCHECK_BENCHES) and
          corners, views)     the current summary records it at every named corner and view;
                              cross-checks agree
  test   (test)               RUNS/junit.xml (pytest's own report) has the test
                              (`tests/<file>.py::<function>`, every parametrization) and every
                              case passed; no listed miss names it. Not per kit (no `kits`)
  stretch (evidence)          `evidence` is an entry of another kind (no id, what or cite);
                              decided the same way but never gating: printed beside the unmet
                              list, never in it

An entry that names what does not exist yet (a block not in BLOCKS, a row not in the block's spec,
a bench not in its module, a test file or function not in tests/) must carry `planned`; it is
then "not built". A garbled entry (unknown kind or field, a missing or mistyped field, an unknown
kit, corner or view, a duplicate id, a non-binding row, a name that does not exist without
`planned`) raises RequirementsError, and so does a missing or empty file.
"""
from __future__ import annotations

import json
import math
import re
import xml.etree.ElementTree as ET
from pathlib import Path
from typing import Any

import yaml

from glasp.spec import (SPEC_DIR, VIEWS, RunsError, SpecError, check, fingerprints, gate,
                        in_form, load_corners, load_misses, load_spec, margin, unmet)

REQUIREMENTS_PATH = SPEC_DIR / "requirements.yaml"
ROOT = SPEC_DIR.parent
JUNIT = "junit.xml"            # RUNS/junit.xml: the test session's report (make test)
CAMPAIGN = "campaign.json"     # beside campaign.txt: the campaign's rows and fingerprints
COMMON = ("id", "kind", "what")
OPTIONAL = ("cite", "kits", "planned")
KINDS: dict[str, tuple[str, ...]] = {
    "block": ("block",),
    "view": ("block", "views"),
    "row": ("block", "row", "corners", "views"),
    "fault": ("block", "gate", "match"),
    "bench": ("block", "bench", "corners", "views"),
    "test": ("test",),
    "stretch": ("evidence",),
}
SIGNOFF_VIEWS = ("layout", "drc", "lvs", "rings", "extraction", "extracted")
LAYOUT_VIEW = "layout"         # a row's view for a figure of the layout itself (the area)
NOT_BUILT = "not built"
NO_LAYOUT = "layout not drawn"
TEST_RE = re.compile(r"^(tests/[\w/]+\.py)::(\w+)$")


class RequirementsError(SpecError):
    """spec/requirements.yaml is missing, empty or garbled."""


def _fail(where: str, msg: str) -> RequirementsError:
    return RequirementsError(f"{where}: {msg}")


def _names(e: dict[str, Any], field: str, where: str, allowed: tuple[str, ...] | None,
           empty: bool = False) -> list[str]:
    """The list of names in `field`, each a non-empty string (in `allowed` when given)."""
    v = e[field]
    if not isinstance(v, list) or not all(isinstance(x, str) and x for x in v) \
            or len(set(v)) != len(v) or (not v and not empty):
        raise _fail(where, f"{field} must be a list of distinct names, got {v!r}")
    bad = [x for x in v if allowed is not None and x not in allowed]
    if bad:
        raise _fail(where, f"unknown {field} {bad}; known: {', '.join(allowed or ())}")
    return v


def _missing(e: dict[str, Any], where: str, nested: bool = False) -> str | None:
    """What the entry names that does not exist yet (None: it all exists); RequirementsError
    for a row that exists but is not binding, unless the entry is a stretch's evidence
    (`nested`: an information row is printed, never gating)."""
    from glasp.cells import BLOCKS, block_module

    if e["kind"] == "test":
        path, name = TEST_RE.match(e["test"]).groups()
        f = ROOT / path
        if not f.is_file():
            return f"{path} does not exist"
        if not re.search(rf"^def {name}\b", f.read_text(), re.M):
            return f"{path} has no {name}"
        return None
    block = e["block"]
    if block not in BLOCKS:
        return f"block {block} is not in glasp.cells.BLOCKS"
    if e["kind"] == "row":
        row = load_spec(block)["rows"].get(e["row"])
        if row is None:
            return f"spec/{block}.yaml has no row {e['row']}"
        if not row["binding"] and not nested:
            raise _fail(where, f"row {block}/{e['row']} is information, not binding")
    if e["kind"] == "bench":
        mod = block_module(block)
        if e["bench"] not in {**mod.BENCHES, **getattr(mod, "CROSSCHECK_BENCHES", {})}:
            return f"block {block} has no bench {e['bench']}"
    return None


def _entry(e: Any, where: str, kits: list[str], corners: list[str],
           nested: bool = False) -> dict[str, Any]:
    """One entry checked for shape and names; returns it with `kits` filled in and `missing`
    (what does not exist yet, or None)."""
    if not isinstance(e, dict):
        raise _fail(where, f"an entry is a mapping, got {e!r}")
    kind = e.get("kind")
    if kind not in KINDS or (nested and kind == "stretch"):
        raise _fail(where, f"unknown kind {kind!r}; known: "
                           f"{', '.join(k for k in KINDS if not (nested and k == 'stretch'))}")
    common = ("kind",) if nested else COMMON
    optional = ("kits", "planned") if nested else OPTIONAL
    need = common + KINDS[kind]
    lacking = [f for f in need if f not in e]
    if lacking:
        raise _fail(where, f"missing {', '.join(lacking)}")
    extra = [f for f in e if f not in need + optional]
    if kind == "test" and "kits" in e:
        extra.append("kits")
    if extra:
        raise _fail(where, f"unknown fields {extra} for kind {kind}")
    for f in need + optional:
        if f in e and f not in ("kits", "corners", "views", "evidence") and \
                (not isinstance(e[f], str) or not e[f].strip()):
            raise _fail(where, f"{f} must be a non-empty string, got {e[f]!r}")
    if not nested and not re.fullmatch(r"\w+", e["id"]):
        raise _fail(where, f"id {e['id']!r} is not one word (letters, digits, _)")
    if re.search(r"\.txt\b|\blines? \d", e.get("cite", "")):
        raise _fail(where, "cite a document by title and section, equation or figure")
    out = dict(e)
    out["kits"] = _names(e, "kits", where, tuple(kits)) if "kits" in e else list(kits)
    if kind in ("row", "bench"):
        _names(e, "corners", where, tuple(corners), empty=kind == "row")
        allowed = VIEWS + ((LAYOUT_VIEW,) if kind == "row" else ())
        views = _names(e, "views", where, allowed)
        if kind == "row" and (LAYOUT_VIEW in views) != (not e["corners"]) \
                or (LAYOUT_VIEW in views and len(views) > 1):
            raise _fail(where, f"a row is either the {LAYOUT_VIEW} view alone with no corners, "
                               f"or views of {', '.join(VIEWS)} at named corners")
    if kind == "view":
        _names(e, "views", where, SIGNOFF_VIEWS)
    if kind == "test" and not TEST_RE.match(e["test"]):
        raise _fail(where, f"test {e['test']!r} is not tests/<file>.py::<function>")
    if kind == "stretch":
        out["evidence"] = _entry(e["evidence"], f"{where} evidence", kits, corners, nested=True)
        out["missing"] = None
        return out
    out["missing"] = _missing(e, where, nested)
    if out["missing"] and "planned" not in e:
        raise _fail(where, f"{out['missing']}: an entry for what is not built yet needs "
                           f"`planned`")
    return out


def load_requirements(path: Path | None = None) -> list[dict[str, Any]]:
    """The entries of spec/requirements.yaml (or `path`), checked (RequirementsError: a missing,
    empty or garbled file)."""
    from glasp.kits import known_kits

    path = Path(path or REQUIREMENTS_PATH)
    if not path.is_file():
        raise RequirementsError(f"no requirements: {path} is missing")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise RequirementsError(f"{path}: not YAML ({exc})") from exc
    if not isinstance(data, dict) or set(data) != {"requirements"} \
            or not isinstance(data["requirements"], list) or not data["requirements"]:
        raise RequirementsError(f"{path}: must hold one non-empty list `requirements`")
    kits, corners = list(known_kits()), list(load_corners())
    out, seen = [], set()
    for i, e in enumerate(data["requirements"]):
        where = f"{path.name}: entry {i + 1} ({e.get('id') if isinstance(e, dict) else e!r})"
        entry = _entry(e, where, kits, corners)
        if entry["id"] in seen:
            raise _fail(where, f"duplicate id {entry['id']}")
        seen.add(entry["id"])
        out.append(entry)
    return out


# ---------------------------------------------------------------- deciding the entries


def _drawn(s: dict[str, Any]) -> bool:
    return (s.get("layout") or {}).get("drawn") is True and bool(s.get("gds"))


def _form(s: dict[str, Any]) -> str:
    """The run form of summary `s` (spec/corners.yaml `forms`; `full` when it names none)."""
    return str((s.get("inputs") or {}).get("form") or "full")


def _figure(s: dict[str, Any], view: str, corner: str, key: str) -> float | None:
    v = (((s.get("figures") or {}).get(view) or {}).get(corner) or {}).get(key)
    return None if v is None else float(v)


def _row(e: dict[str, Any], s: dict[str, Any]) -> str | None:
    """Why the summary `s` does not meet the entry's row (None: it does)."""
    spec = load_spec(e["block"])
    row = spec["rows"][e["row"]]
    if row.get("pending"):
        return f"not measured: {row['pending']}"
    got, parts, missing = [], [], []
    for view in e["views"]:
        if view == LAYOUT_VIEW:
            if not _drawn(s):
                parts.append(f"only estimated: {NO_LAYOUT}")
            elif s.get("area_um2") is None:
                missing.append(LAYOUT_VIEW)
            else:
                got.append((LAYOUT_VIEW, "-", float(s["area_um2"])))
            continue
        if view == "extracted" and not _drawn(s):
            parts.append(f"{NO_LAYOUT} (no extracted view)")
            continue
        if view == "extracted" and s.get("signoff_state") != "passed":
            parts.append(f"extracted view of a layout whose sign-off is {s.get('signoff_state')}")
            continue
        irow = in_form(spec, _form(s))["rows"].get(e["row"]) or {}
        inside = irow.get("corners", []) if view in irow.get("views", VIEWS) else []
        for c in e["corners"]:
            v = _figure(s, view, c, e["row"])
            if v is None or c not in inside:     # a corner the run's form leaves out
                missing.append(f"{view}/{c}" + ("" if c in inside else
                                                f" (not in the {_form(s)} form)"))
            else:
                got.append((view, c, v))
    fails = [g for g in got if not gate(row, g[2])]
    if fails:
        def past(g: tuple[str, str, float]) -> float:
            m = margin(row, g[2])
            return m if math.isfinite(m) else -math.inf
        view, corner, value = min(fails, key=past)
        parts.insert(0, f"{e['block']}/{e['row']} fails at {len(fails)} of {len(got)} (worst "
                        f"{view}/{corner}: {value:.4g} {row['unit']} vs {row['side']} "
                        f"{float(row['limit']):g})")
    if missing:
        parts.append(f"not measured at {', '.join(missing)}")
    if s.get("crosschecks_agree") is not True:
        parts.append("cross-checks disagree")
    return "; ".join(parts) or None


def _view(e: dict[str, Any], s: dict[str, Any]) -> str | None:
    """Why the summary `s` does not show the entry's sign-off views (None: it does)."""
    if not _drawn(s):
        return NO_LAYOUT
    bad = []
    for v in e["views"]:
        if v == "drc":
            counts = s.get("drc") or {}
            if not counts or any(n != 0 for n in counts.values()):
                bad.append(f"DRC {counts or 'not run'}")
        elif v == "lvs":
            lvs = s.get("lvs") or {}
            if lvs.get("verdict") != "match" or lvs.get("errors") != 0:
                bad.append(f"LVS {lvs.get('verdict', 'not run')}")
        elif v == "rings" and s.get("rings") != 0:
            bad.append(f"ring check {s.get('rings', 'not run')} unringed")
        elif v == "extraction" and not (s.get("netlists") or {}).get("extracted"):
            bad.append("not extracted")
        elif v == "extracted":
            bad += _extracted(e["block"], s)
    return "; ".join(bad) or None


def _extracted(block: str, s: dict[str, Any]) -> list[str]:
    """Why the summary `s` does not show an extracted figure for every binding row of the
    block's spec at every corner the spec names ([]: it does): a row `pending`, a corner the
    run's form left out or a figure missing is not shown, and a spec with no binding row in the
    extracted view has nothing to show."""
    spec = load_spec(block)
    rows = [r for r in check(s.get("figures") or {}, s["kit"], spec, s.get("area_um2"),
                             layout_drawn=True, form=_form(s))
            if r["binding"] and r["view"] == "extracted"]
    if not rows:
        return [f"nothing to show: no binding row of spec/{block}.yaml has an extracted view"]
    lost = [r for r in rows if r["status"] not in ("pass", "fail")]
    if not lost:
        return []
    first = f"first {lost[0]['key']}/{lost[0]['corner']}: {lost[0]['reason']}"
    if len(lost) == len(rows):
        return [f"no extracted figure to show: none of {len(rows)} binding entries measured "
                f"({first})"]
    return [f"extracted figures missing at {len(lost)} of {len(rows)} ({first})"]


def _block(e: dict[str, Any], s: dict[str, Any]) -> str | None:
    """Why the summary `s` does not show the block signed off with its spec met."""
    spec = load_spec(e["block"])
    behavioural = (s.get("layout") or {}).get("behavioural") is True
    parts = [] if _drawn(s) or behavioural else [NO_LAYOUT]
    if parts == [] and not behavioural and s.get("signoff_state") != "passed":
        parts.append(f"sign-off {s.get('signoff_state')}")
    if s.get("crosschecks_agree") is not True:
        parts.append("cross-checks disagree")
    # what the run's form did not measure (OUT_OF_FORM) is never a pass: unmet() lists it
    rows = check(s.get("figures") or {}, s["kit"], spec, s.get("area_um2"),
                 layout_drawn=_drawn(s), form=_form(s))
    keys = [u["key"] for u in unmet(rows, spec)]
    if keys:
        parts.append(f"binding rows unmet: {', '.join(keys)}")
    return "; ".join(parts) or None


def _bench(e: dict[str, Any], s: dict[str, Any]) -> str | None:
    """Why the summary `s` does not record the bench at every named corner and view."""
    detail = s.get("bench_detail") or {}
    parts, missing = [], []
    for view in e["views"]:
        if view == "extracted" and not _drawn(s):
            parts.append(f"{NO_LAYOUT} (no extracted view)")
            continue
        ran = (detail.get(view) or {}).get(e["bench"]) or {}
        missing += [f"{view}/{c}" for c in e["corners"] if c not in ran]
    if missing:
        parts.insert(0, f"bench {e['bench']} not run at {', '.join(missing)}")
    if s.get("crosschecks_agree") is not True:
        parts.append("cross-checks disagree")
    return "; ".join(parts) or None


def _campaign_dirs(runs: Path, kit: str, block: str) -> list[Path]:
    """Where a campaign of `block` on `kit` lands: `glasp faults` (RUNS/KIT/faults/BLOCK) and
    the tests (RUNS/faults/KIT/BLOCK)."""
    return [runs / kit / "faults" / block, runs / "faults" / kit / block]


def _fault(e: dict[str, Any], kit: str, runs: Path) -> str | None:
    """Why the campaign does not show the entry's fault caught (None: it does)."""
    from glasp.cells import block_module, has_layout

    block = e["block"]
    dirs = _campaign_dirs(runs, kit, block)
    path = next((d / CAMPAIGN for d in dirs if (d / CAMPAIGN).is_file()), None)
    if path is None:
        txt = next((d / "campaign.txt" for d in dirs if (d / "campaign.txt").is_file()), None)
        if txt:
            return (f"{txt} has no {CAMPAIGN} beside it: no fingerprints, so whether it is "
                    f"current is undecided")
        return f"no fault campaign of {block} (glasp faults --block {block})"
    try:
        c = json.loads(path.read_text())
        rows = [r for r in c["rows"] if {"fault", "gate", "caught"} <= set(r)]
        if len(rows) != len(c["rows"]) or c["kit"] != kit or c["block"] != block:
            raise ValueError(f"not the campaign of {block}/{kit}")
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as exc:
        raise RunsError(f"{path}: not a campaign ({exc})") from exc
    now = fingerprints(block)
    old = [k for k in ("spec", "code") if (c.get("fingerprints") or {}).get(k) != now[k]]
    if old:
        return f"{path} is from another {' and '.join(old)}"
    hits = [r for r in rows if r["gate"] == e["gate"] and e["match"] in str(r["fault"])
            and not str(r["fault"]).startswith("control:")]
    if not hits:
        if not has_layout(block_module(block)):
            return f"{NO_LAYOUT}: no layout fault planted"
        return f"no fault row '{e['match']}' -> '{e['gate']}' in {path}"
    parts = [f"MISSED {r['fault']} ({r.get('evidence', '')})" for r in hits
             if r["caught"] is not True]
    own = [r for r in rows if str(r["fault"]).startswith("control:")
           and gate_subject(str(r["gate"])) == gate_subject(e["gate"])]
    if not own:     # a gate that fails on everything would look like a catch
        parts.append(f"no control row of the gate '{gate_subject(e['gate'])}' in {path}")
    parts += [f"control failed: {r['fault']} -> {r['gate']}" for r in rows
              if str(r["fault"]).startswith("control:") and r["caught"] is not True]
    return "; ".join(parts) or None


VERDICT_RE = re.compile(r"(?::\s*\d+\s+errors?\b|\s+(?:fails|passes|pass|property error|count\s*==)"
                        r"(?!\w)).*$")


def gate_subject(gate: str) -> str:
    """The check a campaign row's gate names, without its verdict: "spec mismatch_pct fails" and
    "spec mismatch_pct passes" are both "spec mismatch_pct", "ring check: 1 error" and "ring
    check passes" both "ring check" (a fault row and the control row of the same gate)."""
    return VERDICT_RE.sub("", gate).strip()


def _test(e: dict[str, Any], runs: Path) -> str | None:
    """Why the test session's report does not show the test passed (None: it does)."""
    path, name = TEST_RE.match(e["test"]).groups()
    junit = runs / JUNIT
    if not junit.is_file():
        return f"no test report {junit} (make test writes it)"
    try:
        root = ET.parse(junit).getroot()
    except (OSError, ET.ParseError) as exc:
        raise RunsError(f"{junit}: not a test report ({exc})") from exc
    cls = path[:-3].replace("/", ".")
    cases = [tc for tc in root.iter("testcase") if tc.get("classname") == cls and
             (tc.get("name") == name or str(tc.get("name")).startswith(name + "["))]
    if not cases:
        return f"{e['test']} is not in {junit}"
    bad = [tc.get("name") for tc in cases
           if any(ch.tag in ("failure", "error", "skipped") for ch in tc)]
    misses = [m["key"] for m in load_misses(runs) if name in m["key"]]
    parts = [f"{len(bad)} of {len(cases)} cases failed or skipped (first {bad[0]})"] if bad else []
    return "; ".join(parts + [f"listed miss: {m}" for m in misses]) or None


def _decide(e: dict[str, Any], runs: Path, summaries: list[dict[str, Any]]) -> str | None:
    """Why the entry is not satisfied (None: it is), kit by kit where it is per kit."""
    if e["missing"]:
        return f"{NOT_BUILT}: {e['planned']} ({e['missing']})"
    if e["kind"] == "test":
        return _test(e, runs)
    by_kit: dict[str, list[str]] = {}     # reason: the kits it holds on
    for kit in e["kits"]:
        if e["kind"] == "fault":
            why = _fault(e, kit, runs)
        else:
            s = next((s for s in summaries if s.get("block") == e["block"]
                      and s.get("kit") == kit), None)
            why = (f"no current run of {e['block']}" if s is None else
                   {"row": _row, "view": _view, "block": _block, "bench": _bench}[e["kind"]](e, s))
        if why:
            by_kit.setdefault(why, []).append(kit)
    return "; ".join(f"{w} ({', '.join(k)})" for w, k in by_kit.items()) or None


def evaluate(entries: list[dict[str, Any]], runs: Path,
             summaries: list[dict[str, Any]]) -> list[dict[str, Any]]:
    """Each entry decided from the runs folder `runs` and its current `summaries`
    (glasp.spec.load_runs): {id, kind, what, gating, satisfied, reason}. A stretch entry is
    decided on its evidence and never gates. RunsError for evidence that cannot be read."""
    out = []
    for e in entries:
        why = _decide(e["evidence"] if e["kind"] == "stretch" else e, Path(runs), summaries)
        out.append({"id": e["id"], "kind": e["kind"], "what": e["what"],
                    "gating": e["kind"] != "stretch", "satisfied": why is None,
                    "reason": why or ""})
    return out
