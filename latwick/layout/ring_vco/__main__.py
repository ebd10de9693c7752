"""Ring VCO layout command"""

import sys
from latwick.layout.ring_vco.floorplan import main

sys.exit(main())
