# Closed-loop transistor bench
from txpll import closedloop

closedloop.main()
