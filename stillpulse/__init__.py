"""Measurements of the stillpulse channel's transient records."""
