# ============================================================================
# __init__.py    ngspice characterisation into Liberty
# ============================================================================


class CharacteriseError(RuntimeError):
    pass
