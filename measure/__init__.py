"""Katmar measurement code: post-processing of bench output into figures."""
