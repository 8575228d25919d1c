"""Trim search and response measurements for the siamese biquad filter."""
