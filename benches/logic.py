# Logic bench
from txpll import logic

logic.main()
