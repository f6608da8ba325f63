# Stand-in ring design, read only by the Makefile's grep for its primitive
cell = "ring_standin"
primitive = "ring"
