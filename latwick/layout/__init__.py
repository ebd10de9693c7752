"""Block layouts"""
