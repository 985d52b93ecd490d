# trueprime-txpll benches, measurements and loop model
