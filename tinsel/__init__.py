"""tinsel-front design and measurement code."""
