# ============================================================================
# __main__.py    entry point of the characteriser
# ============================================================================

import sys

from tidy_margins.characterise.run import main

sys.exit(main())
