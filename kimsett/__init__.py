"""Measurement and simulation helpers for the Kimsett testbenches."""
