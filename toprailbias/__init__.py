"""Bias reference bench helpers."""
