"""Layout rules"""
