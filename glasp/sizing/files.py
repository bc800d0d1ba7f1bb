"""The sizing files of a run: sizing.json (the block's sizes object, `to_json()`) and sizing.md."""
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path
from typing import Any


def _atomic_write(path: Path, text: str) -> None:
    """Write `text` to `path` through a temporary file in the same folder and a rename."""
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


DEFAULTS_DIR = Path(__file__).resolve().parent / "defaults"


def read_defaults(block: str, kit_name: str) -> dict[str, Any]:
    """The committed default sizes of `block` on kit `kit_name` (defaults/<block>_<kit>.json,
    the sizing.json its sizing gave at the default inputs), as a dict; SizingError when there
    is none."""
    from glasp.sizing import SizingError

    path = DEFAULTS_DIR / f"{block}_{kit_name}.json"
    if not path.is_file():
        raise SizingError(f"no default sizes of {block} for kit {kit_name} ({path})")
    return json.loads(path.read_text())


def write_sizing(run_dir: Path, sizes: Any, report_md: str) -> tuple[Path, Path]:
    """Write sizing.json (`sizes.to_json()`) and sizing.md into `run_dir` (each by an atomic
    rename); return both.

    Call it only with the result of a successful sizing: a failed sizing never reaches here, so
    the last good files stay as they were.
    """
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    js, md = run_dir / "sizing.json", run_dir / "sizing.md"
    _atomic_write(js, json.dumps(sizes.to_json(), indent=2, sort_keys=True) + "\n")
    _atomic_write(md, report_md)
    return js, md
