"""orctile.devices"""
