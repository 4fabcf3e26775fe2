"""The column's error and noise model, with its parameters from block benches."""
