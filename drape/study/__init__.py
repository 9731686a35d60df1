"""Distortion study of the extracted pair"""
