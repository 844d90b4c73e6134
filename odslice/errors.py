"""One error type the CLI turns into a single line and exit code 2."""


class OdsliceError(Exception):
    """A user-facing error: the message says what is wrong and what to do."""
