# Detector and pump bench
from txpll import pump

pump.run()
