"""Sizing of a continuous-time delta-sigma modulator and its op-amps."""
