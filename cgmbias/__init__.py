"""Measurement code for the constant-gm bias generator benches."""
