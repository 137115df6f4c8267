"""Okemira behavioural model."""
