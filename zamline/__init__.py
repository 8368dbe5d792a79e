"""Zamline measurements, sizing search and read-access model."""
