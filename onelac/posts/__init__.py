"""Bench post-processors and bench commands, by variant: clocked_* and clockless_*"""
