"""Benches, corners and the ngspice runner."""
