# Unknown output bits around rst_n, with enable low and high
kind = "reset"
blocks = "blocks_nominal.json"
cycles = 300
