"""huedisc: the project's own Python code (test patterns, channel stimulus and slot comparison)."""
