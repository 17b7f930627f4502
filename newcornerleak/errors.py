# ======================================================================
# errors.py  the base of the package's errors
# ======================================================================


class Error(Exception):
    """An error that a command reports in one line, naming the input it concerns."""
