"""WISKA loop model"""
