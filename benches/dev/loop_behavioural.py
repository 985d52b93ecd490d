# Behavioural loop bench
from txpll import behavioural

behavioural.main()
