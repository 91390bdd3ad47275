"""The library that the model and the benches share: raw files, events, thresholds, stimuli, the model"""
