"""Okemira bench post scripts."""
