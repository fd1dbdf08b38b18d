"""davtrng measurement code."""
