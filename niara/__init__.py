"""NIARA-MIXER production and measurement code."""
