"""Layout primitives, one module each."""
