# ============================================================================
# __init__.py    Liberty views: data model, reader, writer and functions
# ============================================================================

from tidy_margins.characterise.liberty.model import *          # noqa: F401,F403
from tidy_margins.characterise.liberty.model import _bracket   # noqa: F401
from tidy_margins.characterise.liberty.reader import parse, read, read_text   # noqa: F401
from tidy_margins.characterise.liberty.writer import render, write          # noqa: F401
from tidy_margins.characterise.liberty.function import evaluate, function_pins, parse_function   # noqa: F401
