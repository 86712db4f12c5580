"""apace-quad error model."""
