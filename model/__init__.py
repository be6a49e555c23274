"""The giasdc stage's behavioural model (giasdc_model) and the readings of its
parameters from block simulations (extract)."""
