# ==============================================================================
# __init__.py    hurdlerx design package
# ==============================================================================
"""Design scripts of the hurdlerx receiver slice."""

import os


def threads():
    """Runs a bench may start at once: the cores that signoff hands it, as OMP_NUM_THREADS (one by default)."""
    text = os.environ.get("OMP_NUM_THREADS", "1")
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"OMP_NUM_THREADS is {text!r}, not a whole number") from None
    if count < 1:
        raise ValueError(f"OMP_NUM_THREADS is {count}, under one")
    return count
