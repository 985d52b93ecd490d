# Multi-modulus divider bench
from txpll import divider

divider.run()
