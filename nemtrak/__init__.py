"""Nemtrak clock multiplier: benches, measurements and model"""
