# ==============================================================================
# __init__.py : error and noise budget package
# ==============================================================================

from .error_budget import Row, budget, format_table, load_inputs

__all__ = ["Row", "budget", "format_table", "load_inputs"]
