"""Glasp: sizes, netlists, lays out and signs off a PLL PFD and charge pump on SKY130 and SG13G2."""
__version__ = "0.0.1"
