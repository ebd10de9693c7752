"""Layout checks"""


class LayoutCheckError(Exception):
    """A layout check could not run on its input."""
