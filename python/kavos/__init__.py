"""Measurements of the kavos stage."""
