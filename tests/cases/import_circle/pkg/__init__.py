"""Import circle case."""
