"""Measurements used by the goulockringpll testbenches."""
