"""Measurement code of the mudprobe recording channel."""
