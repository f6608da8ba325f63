# Stand-in resistor design, read only by the Makefile's grep for its primitive
cell = "resistors_standin"
primitive = "resistors"
