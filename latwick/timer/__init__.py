"""Wake-up timer"""
