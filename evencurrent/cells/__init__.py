"""One module a cell family: DEFAULTS, PARAMS, layout(cell, p), schematic(p, name), PINS."""
