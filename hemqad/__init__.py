"""Measurements and bench post-processing for the HEMQAD converter."""
