# ============================================================================
# __init__.py    the TidyMargins PCell library
# ============================================================================

import klayout.db as db

from tidy_margins.pcells.mos import Mos, MosShape
from tidy_margins.pcells.tie import Tie, TieShape

LIBRARY = "TidyMargins"


class TidyMargins(db.Library):

    def __init__(self):
        self.description = "tidy-margins cells for IHP SG13G2"
        self.layout().dbu = 0.001
        self.layout().register_pcell("Mos", Mos())
        self.layout().register_pcell("Tie", Tie())
        self.register(LIBRARY)


def register():
    """The library, registered once per process."""
    found = db.Library.library_by_name(LIBRARY)
    return found if found is not None else TidyMargins()
