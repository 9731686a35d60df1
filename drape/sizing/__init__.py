"""gm/ID sizing of the op-amp"""
