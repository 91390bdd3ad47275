"""Datasheet, plot and results-table scripts"""
