"""pennon-ring: measurement, model and production trim of the eight-phase ring."""
