"""Testbenches of the stage"""
