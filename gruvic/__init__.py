"""Measurement code of the Gruvic converter."""
