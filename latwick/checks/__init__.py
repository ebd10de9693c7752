"""Layout checks"""

import traceback


class LayoutCheckError(Exception):
    """A layout check could not run on its input."""


def guarded(label, layout, check):
    """Run a check and return (result, 0), or print LABEL ERROR and return (None, 2) when it can not run or crashes."""
    try:
        return check(), 0
    except LayoutCheckError as error:
        print(f"{label} ERROR: {error}")
    except Exception as error:
        traceback.print_exc()
        print(f"{label} ERROR: the check crashed on {layout}: {error}")
    return None, 2
