# ==========================================================================
# __init__.py : layout writer, split by device group
# ==========================================================================

from scout_pixel.layout.devices import *     # noqa: F401, F403
from scout_pixel.layout.ring import *        # noqa: F401, F403
from scout_pixel.layout.routing import *     # noqa: F401, F403
from scout_pixel.layout.placement import *   # noqa: F401, F403
from scout_pixel.layout.cell import *        # noqa: F401, F403
