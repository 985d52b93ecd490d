# Fractional spur bench
from txpll import fracspur

fracspur.run()
