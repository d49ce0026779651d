"""Device-level layout primitives."""
