"""Measurements of the LNA benches."""
