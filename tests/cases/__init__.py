"""Synthetic inputs of the tests."""
