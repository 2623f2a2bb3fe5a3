<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Inlet-Domino: register the PCell library IDOM</description>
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
 <text># Registers the Inlet-Domino PCell library IDOM when KLayout starts, bound to the kit's
# technology (see pcells/library.py). Found by KLayout through KLAYOUT_PATH holding the folder
# pcells/klayout of the repository (or through a symbolic link to this file in
# ~/.klayout/pymacros); the repository root is the folder that holds pcells/klayout/pymacros
# with this file (symbolic links resolved).
import os
import sys

_idom_root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.realpath(__file__)))))
if _idom_root not in sys.path:
    sys.path.insert(0, _idom_root)
try:
    import pcells.library
except Exception as _idom_error:
    raise RuntimeError(f"Inlet-Domino PCell library IDOM not loaded "
                       f"(repository {_idom_root}): {_idom_error}") from None
</text>
</klayout-macro>
