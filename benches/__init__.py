"""Okemira benches."""
