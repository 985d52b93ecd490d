# Loop model bench
from txpll import modelbench

modelbench.run()
