# ============================================================================
# __main__.py    entry point of the sizing study
# ============================================================================

import sys

from tidy_margins.sizing.study import main

sys.exit(main())
