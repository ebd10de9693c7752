"""Device layouts"""
