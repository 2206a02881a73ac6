"""orctile.route"""
