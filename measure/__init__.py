"""Measurements of hibiscus-sar written for its benches: codes read from a deck's output, and line fits."""
