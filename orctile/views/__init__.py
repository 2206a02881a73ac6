"""orctile.views"""
