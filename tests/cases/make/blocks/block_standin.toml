# Stand-in block for the Makefile tests, which the stand-in babka never reads
cell = "block_standin"
ports = []
