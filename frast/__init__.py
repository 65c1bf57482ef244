class FrastError(Exception):
    """An input that Frast cannot use; the message says which and why."""
