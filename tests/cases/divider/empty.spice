* =============================================================================
* empty.spice   Leaf cells that the divider stand-in does not use
* =============================================================================
