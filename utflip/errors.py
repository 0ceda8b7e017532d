"""One exception type for every error a user should see as a single line."""


class UtflipError(Exception):
    """An error with a message fit for a one-line report (bad input, missing kit, failed run)."""
