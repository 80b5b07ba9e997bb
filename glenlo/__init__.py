"""Python support for the Glenlo benches."""
