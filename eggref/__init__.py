"""Eggref bandgap reference: measurements and model."""
