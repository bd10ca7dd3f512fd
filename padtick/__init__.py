"""Padtick, a 32.768 kHz on-chip timebase on IHP SG13G2."""
