"""Layout checks that run on the GDS."""
