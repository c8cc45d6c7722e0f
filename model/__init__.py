"""Tautap slice model, measurements and bench helpers."""
