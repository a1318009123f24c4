# $description: ncl_sg13g2 PCell library (THmn, DREG, MUTEX)
# $autorun
import sys
from pathlib import Path

# the macro may be a link in ~/.klayout/pymacros, so the repository is found from its target
root = str(Path(__file__).resolve().parent.parent)
if root not in sys.path:
    sys.path.insert(0, root)

from ncl import pcell

pcell.register()
