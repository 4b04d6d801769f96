"""Measurements of the Huacol benches."""
