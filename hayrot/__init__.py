"""HAYROT measurement and simulation helpers."""
