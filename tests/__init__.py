"""Okemira tests."""
