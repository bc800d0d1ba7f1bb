"""Sizing as code: square-law equations with parameters measured on the kit's own devices.

One module a block (`glasp/sizing/<block>.py`); what every block shares is here and in
`files.py` (sizing.json and sizing.md) and `types.py` (MosSize).
"""


class SizingError(ValueError):
    """Bad sizing input or a sizing that cannot be met."""
