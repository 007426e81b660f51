"""Model of the 4-path shifted filter."""
