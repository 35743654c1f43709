# ==============================================================================
# budget_garbled.toml : budget inputs with a broken line
# ==============================================================================

full_scale         = 1.0
bits               = 10
reference          = 0.5
sample_capacitance = 1.0 pF
