<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>TidyMargins PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># ============================================================================
# tidy_margins.lym    registers the TidyMargins PCells in KLayout
# ============================================================================

from tidy_margins import pcells

pcells.register()
</text>
</klayout-macro>
