"""Layout primitives and blocks for IHP SG13G2."""
