# Block measurement bench
from txpll import blocks, ngspice

try:
    blocks.run()
finally:
    ngspice.print_cpu_time()
