"""Size records every block shares (no geometry); a block's own sizes live with its sizing."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class MosSize:
    """A MOS size: total width and length in nm, fingers, multiplier."""

    w_nm: int
    l_nm: int
    nf: int = 1
    m: int = 1
