"""Measurement and bench code of libring-inject."""
