# Logic bench
from txpll import logic, ngspice

try:
    logic.main()
finally:
    ngspice.print_cpu_time()
