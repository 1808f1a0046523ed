"""Cell circuits"""
