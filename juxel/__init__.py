"""Juxel: upset-hardened counter slices and their cells on IHP SG13G2 at 1.2 V."""
