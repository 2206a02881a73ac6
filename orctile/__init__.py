"""Orctile: layout primitives for IHP SG13G2 3.3 V CMOS, proved on a switched-capacitor integrator."""
__version__ = "0.1.0"
