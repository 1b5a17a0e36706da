class InputError(Exception):
    """Bad or missing input; the command exits 2."""
