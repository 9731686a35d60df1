"""Post scripts of the op-amp and primitive benches"""
