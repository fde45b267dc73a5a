"""Measurements on Ourif code records."""
