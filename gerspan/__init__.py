"""Gerspan PLL clocking IP: bench and measurement code."""
