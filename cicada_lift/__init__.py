"""Measurements and command benches of the cicada-lift charge pump."""
