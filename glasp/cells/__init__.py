"""The blocks: one module a block (pins, schematic, sizes, layout). `BLOCKS` names them."""
from __future__ import annotations

import importlib
from types import ModuleType

BLOCKS = ("cp_core",)


class NoBlockError(ValueError):
    """Raised for a block name that has no module."""


def block_module(block: str) -> ModuleType:
    """The cell module of `block`, or NoBlockError naming the known blocks."""
    if block not in BLOCKS:
        raise NoBlockError(f"unknown block {block!r}; known blocks: {', '.join(BLOCKS)}")
    return importlib.import_module(f"glasp.cells.{block}")
