"""Khomet bench stimuli, measurements and error model."""
