"""ONELAC scripts, grouped by role

lib      the library that the model and the benches share: raw files, events, thresholds, stimuli, the model
posts    the bench post-processors and bench commands, clocked_* and clockless_* by variant
writers  the netlist writers and test-case generators, by variant
records  the datasheet, plot and results-table scripts
"""
