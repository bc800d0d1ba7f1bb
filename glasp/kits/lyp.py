"""Read layer names and GDS numbers from a KLayout layer-properties (.lyp) file."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from pathlib import Path

_SOURCE = re.compile(r"^\s*(\d+)/(\d+)")


def read_lyp(path: Path) -> dict[str, tuple[int, int]]:
    """Map each entry's name to its (layer, datatype).

    SKY130 names entries `met1.pin - 68/16`; SG13G2 names them `Metal1.pin`.
    Both are keyed by the part before ` - `, e.g. `met1.pin`, `Metal1.pin`.
    """
    out: dict[str, tuple[int, int]] = {}
    root = ET.parse(path).getroot()
    for props in root.iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source:
            continue
        m = _SOURCE.match(source)
        if not m:
            continue
        key = name.split(" - ")[0].strip()
        out.setdefault(key, (int(m.group(1)), int(m.group(2))))
    return out
