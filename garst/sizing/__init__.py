"""Class-F sizing and the off-chip networks"""
