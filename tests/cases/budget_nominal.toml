# ==============================================================================
# budget_nominal.toml : nominal inputs of the error budget
# ==============================================================================

# ------------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------------

full_scale      = 1.0      # V, differential peak to peak
bits            = 10
reference       = 0.5      # V, vrefp - vrefn
residue_count   = 9
signal_dbfs     = -1.0
sndr_target_db  = 56.0
sndr_stretch_db = 59.0

# ------------------------------------------------------------------------------
# Input sample
# ------------------------------------------------------------------------------

sample_capacitance = 1.0e-12   # F per side, Cs + Cf

# ------------------------------------------------------------------------------
# Amplifier and in-loop switches
# ------------------------------------------------------------------------------

amplifier_noise   = 130.0e-6   # V rms, first residue referred to the input
amplifier_gain_db = 70.0       # specification minimum
feedback_factor   = 0.45
settling_error    = 0.5e-3     # V at the residue, specification maximum

# Three sigma, an estimate until the amplifier's offset is simulated
amplifier_offset  = 10.0e-3    # V

# ------------------------------------------------------------------------------
# Capacitors and comparators
# ------------------------------------------------------------------------------

unit_capacitance     = 0.5e-12   # F, Cs and Cf
capacitance_density  = 1.5e-3    # F/m2, cap_cmim typical
mismatch_coefficient = 1.0e-8    # m, 1 % um for one cap_cmim
comparator_offset    = 15.0e-3   # V rms

# ------------------------------------------------------------------------------
# Temperature by corner
# ------------------------------------------------------------------------------

[temperature_celsius]
typ       = 27.0
slow_cold = -20.0
fast_hot  = 105.0
