"""Noise: device tables, the transient solver and noise rejection curves"""
