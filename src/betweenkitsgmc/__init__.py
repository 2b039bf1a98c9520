"""betweenkitsgmc: analog layout primitives on laygo2 grids."""
