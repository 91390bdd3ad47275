"""ONELAC event extractor"""
