"""Own layout checks."""
