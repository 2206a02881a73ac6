"""orctile.primitives"""
