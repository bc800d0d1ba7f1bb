"""Example cp_core sizes the layout and sign-off tests share (no sizing run needed)."""
from glasp.sizing.cp_core import CpCoreSizes
from glasp.sizing.types import MosSize


def example_sizes(kit, **kw) -> CpCoreSizes:
    """Multi-finger mirrors, minimum-length switches, a 10 x 10 um MIM; `kw` overrides fields."""
    lmin = int(kit.device("nmos")["lmin_nm"])
    base = dict(i_ua=100.0, n_mirror=MosSize(8000, 2000, 2), p_mirror=MosSize(24000, 2000, 4),
                n_switch=MosSize(2000, lmin, 1), p_switch=MosSize(4000, lmin, 1),
                mim_w_nm=10000, mim_l_nm=10000)
    base.update(kw)
    return CpCoreSizes(**base)
