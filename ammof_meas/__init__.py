"""Measurements of the Ammof benches: f0, Q, THD, wake time, ring-down and gains from ngspice data."""
