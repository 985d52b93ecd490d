# Closed-loop transistor bench
from txpll import modelbench

modelbench.run(loop=True)
