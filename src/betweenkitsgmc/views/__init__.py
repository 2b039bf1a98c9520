"""Views of the built cells."""
