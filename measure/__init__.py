"""Measurement code for the rx60 benches."""
