"""Measurement scripts run after the pgsh benches."""
