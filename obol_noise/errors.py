"""Project errors"""


class ObolError(Exception):
    """An error that stops a command with a message and writes nothing."""
