# Flow bench
import sys

from txpll import flow, ngspice

try:
    status = flow.main([])
finally:
    ngspice.print_cpu_time()
sys.exit(status)
