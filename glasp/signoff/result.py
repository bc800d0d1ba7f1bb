"""The one result type every sign-off runner returns."""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from typing import Any


@dataclass
class SignoffResult:
    """Verdict of one sign-off step, parsed from the tool's own report.

    `errors` is the count read from the report (DRC items, LVS mismatches, ring faults).
    `passed` is True only when the report proves that the tool ran on the named top cell (the
    cell was found, at least one rule ran, devices were extracted on both sides for LVS, the
    pins matched: recorded in `proof`) and shows zero errors. Otherwise `cause` says why, read
    from the tool's report or log.
    """

    step: str            # drc | lvs | extract | rings
    tool: str            # klayout | magic | netgen | glasp
    deck: str
    passed: bool
    errors: int
    report: str          # path of the report the verdict was read from
    details: dict[str, Any] = field(default_factory=dict)
    cause: str = ""      # why it failed ("" on a pass)
    proof: dict[str, Any] = field(default_factory=dict)   # what shows the tool ran on the cell

    def to_json(self) -> dict[str, Any]:
        """Plain dict for summary.json."""
        return asdict(self)
