"""Hand models of the decoder, each held once against a second calculation or a simulation."""
