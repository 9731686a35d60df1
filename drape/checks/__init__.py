"""Layout checks on a primitive's GDS"""
