"""Potlock: sizing and compiling an injection-locked integrating clock receiver on IHP SG13G2."""
