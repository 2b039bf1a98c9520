"""Cell generators: each chooses a floorplan; the connectivity comes from the bound netlist."""
