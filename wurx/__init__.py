"""Measurements of the wurx front end benches."""
