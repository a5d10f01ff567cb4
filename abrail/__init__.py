"""abrail: a typed generator for a capless LDO and its companions on IHP SG13G2."""
