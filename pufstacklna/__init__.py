# ==============================================================================
# __init__.py  pufstacklna trim procedure and measurements
# ==============================================================================

# The modules are not imported here, so that `python3 -m pufstacklna.trim`
# and its siblings run without a second copy of themselves.

__version__ = "0.1.0"
