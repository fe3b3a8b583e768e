"""One-page datasheets of the delay cells."""
