"""Figures computed from spelt-whip's simulation results."""
