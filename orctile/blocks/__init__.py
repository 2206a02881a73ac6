"""orctile.blocks"""
