"""Post-processors for the Jervale benches."""
