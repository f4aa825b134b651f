"""Measurement code and behavioural model of the Ulumap entropy source."""
