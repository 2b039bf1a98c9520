"""betweenkitsgmc: analog layout primitives on laygo2 grids for SKY130 and IHP SG13G2."""
