# ============================================================================
# klayout_library.py    lists the TidyMargins PCells inside KLayout
# ============================================================================

import pya

library = pya.Library.library_by_name("TidyMargins")
print("pcells:", " ".join(sorted(library.layout().pcell_names())) if library else "none")
