# Duty-cycle bench at the serializer input
from txpll import duty, ngspice

try:
    duty.run()
finally:
    ngspice.print_cpu_time()
