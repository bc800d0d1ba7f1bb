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


@dataclass(frozen=True)
class CpAmpSizes:
    """All sizes of cp_amp: bias current (uA), each MOS by schematic name, the output
    compensation MIM plate (nm), the role loads the benches apply (stated, from the pump's
    measured devices: capacitances in fF, transconductance in uS, resistance in kOhm, the
    PMOS gate's DC voltage in V) and the sizing's own Pelgrom offset estimate (mV, 3 sigma)."""

    ibias_ua: float
    devs: dict[str, MosSize]
    cc_w_nm: int
    cc_l_nm: int
    loads: dict[str, float]
    predicted_offset_3sigma_mv: float | None = None

    def to_json(self) -> dict[str, Any]:
        """Plain dict for reports and summary.json."""
        return asdict(self)

    @staticmethod
    def from_json(d: dict[str, Any]) -> "CpAmpSizes":
        """Inverse of to_json."""
        return CpAmpSizes(
            ibias_ua=float(d["ibias_ua"]),
            devs={k: MosSize(**v) for k, v in d["devs"].items()},
            cc_w_nm=int(d["cc_w_nm"]), cc_l_nm=int(d["cc_l_nm"]),
            loads={k: float(v) for k, v in d["loads"].items()},
            predicted_offset_3sigma_mv=d.get("predicted_offset_3sigma_mv"),
        )
