"""Size records shared by the sizing code, the cells and the benches (no geometry)."""
from __future__ import annotations

from dataclasses import asdict, dataclass
from typing import Any


@dataclass(frozen=True)
class MosSize:
    """A MOS size: total width and length in nm, fingers, multiplier."""

    w_nm: int
    l_nm: int
    nf: int = 1
    m: int = 1


@dataclass(frozen=True)
class CpCoreSizes:
    """All sizes of cp_core: mirror and switch devices, the bias MIM plate in nm, current in uA."""

    i_ua: float
    n_mirror: MosSize   # NMOS diode, sink Mn1 and the NMOS copy (1:1:1)
    p_mirror: MosSize   # PMOS diode and source Mp1 (1:1)
    n_switch: MosSize   # Mn2 (DN)
    p_switch: MosSize   # Mp2 (UPB)
    mim_w_nm: int
    mim_l_nm: int
    predicted_mc_3sigma_pct: float | None = None   # Pelgrom estimate at typical, for cross-check

    def to_json(self) -> dict[str, Any]:
        """Plain dict for reports and summary.json."""
        return asdict(self)

    @staticmethod
    def from_json(d: dict[str, Any]) -> "CpCoreSizes":
        """Inverse of to_json."""
        return CpCoreSizes(
            i_ua=float(d["i_ua"]),
            n_mirror=MosSize(**d["n_mirror"]), p_mirror=MosSize(**d["p_mirror"]),
            n_switch=MosSize(**d["n_switch"]), p_switch=MosSize(**d["p_switch"]),
            mim_w_nm=int(d["mim_w_nm"]), mim_l_nm=int(d["mim_l_nm"]),
            predicted_mc_3sigma_pct=d.get("predicted_mc_3sigma_pct"),
        )
