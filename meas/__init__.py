"""Measurements of the filter's benches."""
