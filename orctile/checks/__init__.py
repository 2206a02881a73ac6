"""orctile.checks"""
