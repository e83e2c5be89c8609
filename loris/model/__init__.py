"""Hand models of the decoder: mismatch (Pelgrom) figures from the kit's coefficients."""
