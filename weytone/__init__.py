"""Weytone measurement code."""
