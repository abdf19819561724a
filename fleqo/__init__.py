"""Measurements on Fleqo's simulation results."""
