# Drawn pump mismatch bench
from txpll import drawnpump

drawnpump.run()
