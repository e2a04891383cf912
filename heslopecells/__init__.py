"""IHP SG13G2 layout primitives and the blocks built from them."""

__version__ = "0.1.0"
