"""Measurement code for the dowqcal benches."""
