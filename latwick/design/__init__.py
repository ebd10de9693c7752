"""Design equations and sizing of the bandgap and ring VCO"""
