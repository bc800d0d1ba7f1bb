"""Check that each kit model section does what the kit data says (NMOS/PMOS fast, slow, typical).

Corner labels mean different silicon in different kits (SKY130 `sf` is fast-N slow-P, SG13G2
`mos_sf` is slow-N fast-P), so the mapping is measured, not trusted: the saturation current of
one NMOS and one PMOS at fixed bias, nominal supply and 27 C, against the typical section.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

from glasp.benches.ngspice import header, read_wrdata, run_deck
from glasp.circuit import Device, device_line
from glasp.kits import Kit

PROBE_W_NM, PROBE_L_NM = 2000, 500
SAME_PCT = 1.0        # |change| below this counts as "typical"
TEMP_C = 27.0


def drive_currents(kit: Kit, mos_section: str, run_dir: Path) -> dict[str, float]:
    """|Id| in uA of an NMOS and a PMOS (W 2 um, L 0.5 um) at |VGS| = |VDS| = supply / 2."""
    c = replace(kit.corners["typical"], mos_section=mos_section, supply_v=kit.supply_v,
                temp_c=TEMP_C)
    s = kit.supply_v
    devs = [Device("N1", "nmos", {"d": "dn", "g": "gn", "s": "0", "b": "0"}, PROBE_W_NM,
                   PROBE_L_NM),
            Device("P1", "pmos", {"d": "dp", "g": "gp", "s": "vdd", "b": "vdd"}, PROBE_W_NM,
                   PROBE_L_NM)]
    lines = header("process probe", kit, c, None)
    lines += [f"VDD vdd 0 {s:g}", f"VGN gn 0 {s / 2:g}", f"VDN dn 0 {s / 2:g}",
              f"VGP gp 0 {s / 2:g}", f"VDP dp 0 {s / 2:g}",
              *(device_line(kit, d, "sim") for d in devs),
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "op",
              "wrdata id.dat i(VDN) i(VDP)", ".endc", ".end", ""]
    run_deck(kit, "\n".join(lines), Path(run_dir), "probe", ["id.dat"])
    d = read_wrdata(Path(run_dir) / "id.dat")
    return {"nmos": abs(float(d["i(vdn)"][0])) * 1e6, "pmos": abs(float(d["i(vdp)"][0])) * 1e6}


def classify(change_pct: float) -> str:
    """fast, slow or typical from the drive-current change against the typical section in %."""
    if abs(change_pct) < SAME_PCT:
        return "typical"
    return "fast" if change_pct > 0 else "slow"


def check_sections(kit: Kit, run_dir: Path) -> tuple[dict[str, dict[str, float]], list[str]]:
    """Drive-current change in % of every kit section against typical, and the sections whose
    measured NMOS/PMOS process differs from the label in the kit data ([] when all agree)."""
    sections = kit.data["corners"]
    ref_name = next(k for k, s in sections.items()
                    if (s["nmos"], s["pmos"]) == ("typical", "typical"))
    ref = drive_currents(kit, sections[ref_name]["mos"], Path(run_dir) / ref_name)
    changes, wrong = {}, []
    for name, s in sections.items():
        cur = ref if name == ref_name else drive_currents(kit, s["mos"], Path(run_dir) / name)
        changes[name] = {k: 100.0 * (cur[k] - ref[k]) / ref[k] for k in ("nmos", "pmos")}
        for k in ("nmos", "pmos"):
            seen = classify(changes[name][k])
            if seen != s[k]:
                wrong.append(f"{kit.name} section {s['mos']}: {k} labelled {s[k]}, measured {seen} "
                             f"({changes[name][k]:+.1f} % drive current)")
    return changes, wrong
