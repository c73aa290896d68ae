"""Pigmet measurement and tester code."""
