"""Measurements that Cruvia's benches hand to Python: linearity and settling."""
