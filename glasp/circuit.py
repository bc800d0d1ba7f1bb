"""A circuit as one description, written out in each netlist form a kit needs.

Forms (templates in the kit data, `netlist:`):
- `sim`: standalone `.subckt` for ngspice, no `.lib` inside;
- `lvs`: what the kit's LVS tool reads (netgen: X lines; KLayout SG13G2: M lines
  in a .SUBCKT named after the top cell).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from glasp.kits import Kit


@dataclass(frozen=True)
class Device:
    """One device. MOS nets: d g s b. MIM nets: p (top) n (bottom).

    w_nm is the total width (all fingers), l_nm the length; for a MIM both are plate sizes.
    Drawn sizes are integer nm; a schematic that is only netlisted may carry a fractional width
    (an LVS width-tolerance case), which the kits' templates print to 12 significant digits.
    """

    name: str
    kind: str  # nmos | pmos | mim
    nets: dict[str, str]
    w_nm: int | float
    l_nm: int
    nf: int = 1
    m: int = 1

    @property
    def w_finger_nm(self) -> int | float:
        """Width of one finger in nm (exact: integer when the total divides evenly)."""
        return self.w_nm // self.nf if self.w_nm % self.nf == 0 else self.w_nm / self.nf


@dataclass(frozen=True)
class Circuit:
    """A subcircuit: name, ordered pins and devices."""

    name: str
    pins: tuple[str, ...]
    devices: tuple[Device, ...] = field(default_factory=tuple)

    def device(self, name: str) -> Device:
        """The device called `name`."""
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)

    def nets(self) -> set[str]:
        """All nets, pins included."""
        out = set(self.pins)
        for d in self.devices:
            out.update(d.nets.values())
        return out


def device_line(kit: Kit, dev: Device, form: str) -> str:
    """One instance line of `dev` in netlist `form` of `kit`."""
    tmpl = kit.data["netlist"][form][dev.kind]
    return tmpl.format(name=dev.name, w_um=dev.w_nm / 1000, wf_um=dev.w_finger_nm / 1000,
                       l_um=dev.l_nm / 1000, nf=dev.nf, m=dev.m, mf=dev.nf * dev.m, **dev.nets)


def subckt(kit: Kit, circ: Circuit, form: str = "sim", name: str | None = None) -> str:
    """The circuit as a standalone .subckt in netlist `form` (`sim` or `lvs`)."""
    top = name or circ.name
    head = ".SUBCKT" if form == "lvs" else ".subckt"
    tail = ".ENDS" if form == "lvs" else ".ends"
    lines = [f"* {top}: written by glasp for {kit.name} ({form} form)",
             f"{head} {top} {' '.join(circ.pins)}"]
    lines += [device_line(kit, d, form) for d in circ.devices]
    lines += [f"{tail} {top}", ""]
    return "\n".join(lines)
