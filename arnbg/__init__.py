"""Support code for the arnbg 0.600 V curvature-corrected reference."""
