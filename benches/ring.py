# Ring oscillator tuning bench
from txpll import ring

ring.run()
