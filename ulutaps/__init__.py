"""Measurements and bench drivers of the ulutaps delay-locked loop."""
