"""The spec table (spec/spec.yaml): load it, gate figures against it, print it, list what is unmet.

Figures are shaped {view: {corner: {row_key: value}}} with view `schematic` or `extracted`;
the layout area may sit at the top level (`area_um2`) or be passed on its own.
A row with side `max` passes when value <= limit, a row with side `min` when value >= limit.
"""
from __future__ import annotations

import hashlib
import json
import math
from pathlib import Path
from typing import Any, Callable

import yaml

PACKAGE_DIR = Path(__file__).resolve().parent
SPEC_PATH = PACKAGE_DIR.parent / "spec" / "spec.yaml"
SOURCE_SUFFIXES = (".py", ".yaml", ".json")
VIEWS = ("schematic", "extracted")
SIDES = ("max", "min")
ROW_FIELDS = ("limit", "side", "unit", "measured", "corners", "binding", "brief")
NOT_MEASURED = "not measured"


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


def fingerprints(spec_path: Path | None = None) -> dict[str, str]:
    """{"spec": digest of the spec file, "code": digest of the package's sources (.py, .yaml,
    .json)}: a summary written under other ones is from another spec or another code."""
    spec_path = spec_path or SPEC_PATH
    code = [p for p in PACKAGE_DIR.rglob("*") if p.suffix in SOURCE_SUFFIXES and p.is_file()
            and "__pycache__" not in p.parts]
    return {"spec": _digest([spec_path], spec_path.parent), "code": _digest(code, PACKAGE_DIR)}


def load_spec(path: Path | None = None) -> dict[str, Any]:
    """The spec as a dict with `corners` and `rows` (keyed by row key); checked for shape."""
    spec = yaml.safe_load((path or SPEC_PATH).read_text())
    for key, row in spec["rows"].items():
        missing = [f for f in ROW_FIELDS if f not in row]
        if missing:
            raise SpecError(f"spec row {key}: missing {', '.join(missing)}")
        if row["side"] not in SIDES:
            raise SpecError(f"spec row {key}: side {row['side']!r} is not one of {SIDES}")
        unknown = [c for c in row["corners"] if c not in spec["corners"]]
        if unknown:
            raise SpecError(f"spec row {key}: unknown corners {unknown}")
        row["key"] = key
    return spec


def margin(row: dict[str, Any], value: float) -> float:
    """Distance of `value` inside the limit, in the row's unit (negative: outside)."""
    lim = float(row["limit"])
    return lim - value if row["side"] == "max" else value - lim


def gate(row: dict[str, Any], value: float | None) -> bool:
    """True when `value` meets the row (a limit value itself passes); None or NaN fails."""
    if value is None or not math.isfinite(float(value)):
        return False
    return margin(row, float(value)) >= 0.0


def _entry(kit: str, view: str, corner: str, row: dict[str, Any], value: Any) -> dict[str, Any]:
    """One table entry: value, limit, margin and status of one row at one kit, view and corner."""
    ok = value is not None
    status = NOT_MEASURED if not ok else ("pass" if gate(row, value) else "fail")
    reason = row.get("pending", NOT_MEASURED) if not ok else ""
    return {"kit": kit, "view": view, "corner": corner, "key": row["key"],
            "value": float(value) if ok else None, "limit": float(row["limit"]),
            "side": row["side"], "unit": row["unit"], "brief": row.get("brief"),
            "margin": margin(row, float(value)) if ok else None,
            "status": status, "binding": bool(row["binding"]), "reason": reason}


def check(figures: dict[str, Any], kit: Any, spec: dict[str, Any] | None = None,
          area_um2: float | None = None) -> list[dict[str, Any]]:
    """Rows (value, limit, margin, pass/fail) for every spec row, view and corner of one kit.

    `kit` is a Kit or a kit name. Also accepts the call form check(spec, kit, figures, area_um2).
    """
    if "rows" in figures and "corners" in figures and isinstance(spec, dict) and "rows" not in spec:
        figures, spec = spec, figures
    spec = spec or load_spec()
    kit_name = kit if isinstance(kit, str) else kit.name
    area = area_um2 if area_um2 is not None else figures.get("area_um2")
    out = []
    for key, row in spec["rows"].items():
        if not row["corners"]:
            out.append(_entry(kit_name, "layout", "-", row, area if key == "area_um2" else None))
            continue
        for view in row.get("views", VIEWS):
            vfig = figures.get(view) or {}
            for corner in row["corners"]:
                value = None if row.get("pending") else (vfig.get(corner) or {}).get(key)
                out.append(_entry(kit_name, view, corner, row, value))
    return out


def unmet(rows: list[dict[str, Any]], spec: dict[str, Any] | None = None) -> list[dict[str, str]]:
    """ONE list of binding rows not yet met (all kits together), each with its reason."""
    spec = spec or load_spec()
    out = []
    for key, srow in spec["rows"].items():
        mine = [r for r in rows if r["key"] == key and r["binding"]]
        if not srow["binding"] or (mine and all(r["status"] == "pass" for r in mine)):
            continue
        if srow.get("pending"):
            out.append({"key": key, "reason": srow["pending"]})
            continue
        fails = [r for r in mine if r["status"] == "fail"]
        missing = [r for r in mine if r["status"] == NOT_MEASURED]
        parts = []
        if fails:
            worst = min(fails, key=lambda r: r["margin"])
            parts.append(f"fails at {len(fails)} of {len(mine)} (worst {worst['kit']}/"
                         f"{worst['view']}/{worst['corner']}: {worst['value']:.4g} {srow['unit']}"
                         f" vs {srow['side']} {srow['limit']:g})")
        if missing or not mine:
            where = sorted({f"{r['kit']}/{r['view']}" for r in missing}) or ["everywhere"]
            parts.append(f"not measured at {len(missing)} ({', '.join(where)})")
        out.append({"key": key, "reason": "; ".join(parts)})
    return out


def format_table(rows: list[dict[str, Any]]) -> str:
    """The rows as a fixed-width text table."""
    head = f"{'kit':7s} {'view':10s} {'corner':14s} {'row':20s} {'value':>10s} {'limit':>12s} " \
           f"{'brief':>7s} {'margin':>10s}  status"
    lines = [head, "-" * len(head)]
    for r in rows:
        val = "-" if r["value"] is None else f"{r['value']:.4g}"
        mar = "-" if r["margin"] is None else f"{r['margin']:+.4g}"
        lim = f"{'<=' if r['side'] == 'max' else '>='}{r['limit']:g} {r['unit']}"
        status = r["status"] + ("" if r["binding"] else " (info)")
        brief = "-" if r.get("brief") is None else f"{r['brief']:g}"
        lines.append(f"{r['kit']:7s} {r['view']:10s} {r['corner']:14s} {r['key']:20s} {val:>10s} "
                     f"{lim:>12s} {brief:>7s} {mar:>10s}  {status}")
    return "\n".join(lines)


def format_unmet(items: list[dict[str, str]]) -> str:
    """The unmet list as text."""
    if not items:
        return "unmet binding rows: none"
    return "\n".join(["unmet binding rows:"] + [f"  {u['key']}: {u['reason']}" for u in items])


def load_runs(runs: Path, kits: tuple[str, ...] | None = None,
              blocks: tuple[str, ...] | None = None) -> tuple[list[dict[str, Any]], list[dict[str, str]]]:
    """The current summaries under `runs`/KIT/BLOCK/summary.json, and one unmet entry for each
    kit and block (default: every known kit and block) that has no current summary: missing,
    written under another spec or code (fingerprints), or whose sign-off failed.

    Raises RunsError for a missing folder or a summary that is not a readable glasp summary.
    """
    from glasp.cells import BLOCKS
    from glasp.kits import known_kits

    runs = Path(runs)
    if not runs.is_dir():
        raise RunsError(f"runs folder {runs} does not exist (run `make flow` first)")
    now = fingerprints()
    summaries, not_run = [], []
    for block in blocks or BLOCKS:
        for kit in kits or tuple(known_kits()):
            path = runs / kit / block / "summary.json"
            key = f"{block}/{kit}"
            if not path.is_file():
                not_run.append({"key": key, "reason": f"not run: no {path}"})
                continue
            try:
                s = json.loads(path.read_text())
            except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
                raise RunsError(f"{path}: corrupt summary ({exc})") from exc
            if not isinstance(s, dict) or s.get("kit") != kit or s.get("block") != block \
                    or not isinstance(s.get("figures"), dict):
                raise RunsError(f"{path}: not a glasp summary of {key}")
            old = [k for k in ("spec", "code") if (s.get("fingerprints") or {}).get(k) != now[k]]
            if old:
                not_run.append({"key": key, "reason": f"not run at this {' and '.join(old)}: "
                                f"{path} is from another {' and '.join(old)}"})
                continue
            summaries.append(s)
            if not s.get("signoff_passed"):
                not_run.append({"key": key, "reason": f"sign-off failed ({path})"})
    return summaries, not_run


def print_report(spec: dict[str, Any], summaries: list[dict[str, Any]],
                 not_run: list[dict[str, str]] | None = None,
                 out: Callable[[str], None] = print) -> list[dict[str, Any]]:
    """Print the table of every flow summary (keys kit, figures, area_um2) and the ONE unmet
    list: the binding rows not met, then each kit and block with no current summary."""
    rows = []
    for s in summaries:
        rows += check(s.get("figures") or {}, s["kit"], spec, s.get("area_um2"))
    out(format_table(rows))
    out("")
    out(format_unmet(unmet(rows, spec) + list(not_run or [])))
    return rows
