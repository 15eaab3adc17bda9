"""Measurement of the moina LNA benches from ngspice raw files."""
