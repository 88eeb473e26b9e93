"""Woodstack charge-sensitive amplifier channel."""
