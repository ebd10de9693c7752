"""SKY130 layout primitives and the bandgap and ring VCO timing block."""

__version__ = "0.1.0"
