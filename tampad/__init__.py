"""Tampad: IBIS models of IHP SG13G2 pad cells from the transistor netlists."""
__version__ = "0.1.0"
