"""Measurement, trim and characterisation code of the ikatrimadc macro."""
