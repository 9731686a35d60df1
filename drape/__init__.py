"""drape-cells: layout primitives on IHP SG13G2 thick-oxide devices."""
