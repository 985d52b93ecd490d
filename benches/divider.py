# Multi-modulus divider bench
from txpll import divider, ngspice

try:
    divider.run()
finally:
    ngspice.print_cpu_time()
