# Ring oscillator tuning bench
from txpll import ngspice, ring

try:
    ring.run()
finally:
    ngspice.print_cpu_time()
