"""Studies outside sign-off"""
