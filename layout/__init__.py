"""Okemira layout scripts."""
