"""Deliberate test bug: wrong area-model factors, for the tests that must catch them
(tests/test_area_model.py). Nothing in glasp/ uses this; it plants a wrong factor in a copy of
the measured factors, never in glasp/sizing/area_factors.yaml."""
from __future__ import annotations

from typing import Any, Mapping


def scaled(f: Mapping[str, Any], path: str, by: float) -> dict[str, Any]:
    """A copy of factors `f` with the entry at `path` (dotted, e.g. "single.end_nm.nmos"; a
    section scales every number in it; a null stays null) multiplied by `by`."""
    def go(node: Any, keys: list[str]) -> Any:
        if keys:
            if keys[0] not in node:
                raise KeyError(f"no factor {path!r}")
            return {k: (go(v, keys[1:]) if k == keys[0] else v) for k, v in node.items()}
        if isinstance(node, Mapping):
            return {k: go(v, []) for k, v in node.items()}
        return None if node is None else node * by

    return go(dict(f), path.split("."))
