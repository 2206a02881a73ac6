"""orctile.measure"""
