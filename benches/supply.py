# Supply ripple bench
from txpll import supply

supply.run()
