"""The power-on reset block"""
