"""Radial-trip comparator: measurement extractors and the tester's offset procedure."""
