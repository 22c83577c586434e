"""Sizing of the wake-up front end from the thesis analysis and the kit models."""
