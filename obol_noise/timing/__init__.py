"""Timing views: cell characterisation, Liberty, timed paths and their flows"""
