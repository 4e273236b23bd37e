"""Post-processing for the LEEF filter testbenches."""
