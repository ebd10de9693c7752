"""Characterisation beside sign-off"""
