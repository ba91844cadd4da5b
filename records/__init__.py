"""Generators of the design records in doc/"""
