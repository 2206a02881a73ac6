"""orctile.design"""
