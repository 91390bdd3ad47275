"""Netlist writers and test-case generators, by variant"""
