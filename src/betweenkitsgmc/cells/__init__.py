"""Cell generators."""
