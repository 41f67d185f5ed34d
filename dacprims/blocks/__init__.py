"""Blocks laid out whole from the primitives: feedforward_ota and plain_pair."""
