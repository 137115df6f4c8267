"""Okemira shared Python code."""
