"""The one result type every sign-off runner returns."""
from __future__ import annotations

from dataclasses import asdict, dataclass, field
from typing import Any


@dataclass
class SignoffResult:
    """Verdict of one sign-off step, parsed from the tool's own report.

    `errors` is the count read from the report (DRC items, LVS mismatches, ring faults);
    `passed` is True only when the report was found, parsed and shows zero errors.
    """

    step: str            # drc | lvs | extract | rings
    tool: str            # klayout | magic | netgen | glasp
    deck: str
    passed: bool
    errors: int
    report: str          # path of the report the verdict was read from
    details: dict[str, Any] = field(default_factory=dict)

    def to_json(self) -> dict[str, Any]:
        """Plain dict for summary.json."""
        return asdict(self)
