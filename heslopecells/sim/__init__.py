"""Measurements read from the benches' simulations."""
