"""Bandgap reference"""
