"""Process-kit descriptions: one YAML data file a kit, loaded into a `Kit`.

Layers are never typed: the kit data names each layer role by its entry in the
kit's own KLayout layer file (.lyp), and the GDS numbers are read from there.
Rules are integers in nm, each with the rule ID of the deck that checks it.
"""
from __future__ import annotations

import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

from glasp.kits.lyp import read_lyp

KIT_DIR = Path(__file__).resolve().parent


class NoKitError(ValueError):
    """Raised for a kit name that has no data file."""


@dataclass(frozen=True)
class Rule:
    """One layout rule: a value in integer nm and the deck rule ID that checks it."""

    nm: int
    rule_id: str


@dataclass(frozen=True)
class Corner:
    """One simulation corner: model sections, supply in V and temperature in C."""

    name: str
    mos_section: str
    mos_mm_section: str
    cap_section: str
    supply_v: float
    temp_c: float
    nmos_process: str = "typical"
    pmos_process: str = "typical"
    rc: str = "nominal"


@dataclass(frozen=True)
class Kit:
    """A process kit as the generators, netlisters, benches and runners see it."""

    name: str
    pdk_root: Path
    data: dict[str, Any]
    layers: dict[str, tuple[int, int]]
    rules: dict[str, Rule]
    corners: dict[str, Corner] = field(default_factory=dict)

    @property
    def pdk_dir(self) -> Path:
        """The kit's folder under $PDK_ROOT."""
        return self.pdk_root / self.data["pdk"]

    @property
    def supply_v(self) -> float:
        """Nominal supply in V."""
        return float(self.data["supply_v"])

    @property
    def window_v(self) -> float:
        """Output-window margin from either rail in V."""
        return float(self.data["window_v"])

    @property
    def grid_nm(self) -> int:
        """Manufacturing grid in nm."""
        return int(self.data["grid_nm"])

    def device(self, kind: str) -> dict[str, Any]:
        """The device entry (`nmos`, `pmos`, `mim`) of the kit data."""
        return self.data["devices"][kind]

    def layer(self, role: str) -> tuple[int, int]:
        """GDS (layer, datatype) of a layer role such as `met1` or `met1_pin`."""
        try:
            return self.layers[role]
        except KeyError as exc:
            raise KeyError(f"kit {self.name} has no layer role {role!r}") from exc

    def rule(self, key: str) -> int:
        """A rule value in nm."""
        try:
            return self.rules[key].nm
        except KeyError as exc:
            raise KeyError(f"kit {self.name} has no rule {key!r}") from exc

    def path(self, rel: str) -> Path:
        """A path inside the kit folder."""
        return self.pdk_dir / rel


def known_kits() -> list[str]:
    """Names of the kits that have a data file."""
    return sorted(p.stem for p in KIT_DIR.glob("*.yaml"))


def pdk_root_default() -> Path:
    """$PDK_ROOT, read at call time (never at import), else /opt/pdk."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def load_kit(name: str, pdk_root: Path | None = None) -> Kit:
    """Load kit `name`; raise NoKitError naming the known kits for an unknown one."""
    path = KIT_DIR / f"{name}.yaml"
    if not name or not path.is_file() or "/" in name:
        raise NoKitError(f"nokit: unknown kit {name!r}; known kits: {', '.join(known_kits())}")
    data = yaml.safe_load(path.read_text())
    root = pdk_root or pdk_root_default()
    lyp = read_lyp(root / data["pdk"] / data["layer_file"])
    layers = {}
    for role, lyp_name in data["layers"].items():
        if lyp_name not in lyp:
            raise KeyError(f"kit {name}: layer {lyp_name!r} (role {role}) not in {data['layer_file']}")
        layers[role] = lyp[lyp_name]
    rules = {k: Rule(int(v["nm"]), str(v["id"])) for k, v in data.get("rules", {}).items()}
    corners = build_corners(name, data)
    return Kit(name=name, pdk_root=root, data=data, layers=layers, rules=rules, corners=corners)


def build_corners(name: str, data: dict[str, Any]) -> dict[str, Corner]:
    """Kit corners: the shared corner list (spec/corners.yaml) paired with the kit's model sections.

    Each spec corner names an NMOS and a PMOS process; the kit data `corners:` says which model
    section has that pair. Supply in V is the kit's nominal times the spec's supply scale. The
    corner's extraction RC must be one the kit maps to an extract style (`extraction: rc:`):
    SpecError naming the corner, the RC and the kit's RC names otherwise.
    """
    from glasp.spec import CORNERS_PATH, SpecError, load_corners

    sections = data["corners"]
    rcs = (data.get("extraction") or {}).get("rc") or {}
    corners = {}
    for cname, c in load_corners().items():
        if not isinstance(c["rc"], str) or c["rc"] not in rcs:
            raise SpecError(f"{CORNERS_PATH.name}: corner {cname}: rc {c['rc']!r} is no "
                            f"extraction RC of kit {name} (known: {', '.join(rcs) or 'none'})")
        match = [s for s in sections.values() if (s["nmos"], s["pmos"]) == (c["nmos"], c["pmos"])]
        if len(match) != 1:
            raise KeyError(f"kit {name}: {len(match)} model sections for corner {cname} "
                           f"(nmos {c['nmos']}, pmos {c['pmos']}); need exactly one")
        s = match[0]
        corners[cname] = Corner(
            name=cname, mos_section=s["mos"], mos_mm_section=s["mos_mm"], cap_section=s["cap"],
            supply_v=round(float(data["supply_v"]) * float(c["supply_scale"]), 6),
            temp_c=float(c["temp_c"]), nmos_process=c["nmos"], pmos_process=c["pmos"],
            rc=str(c["rc"]))
    return corners
