# A PMOS array, whose n-well body tie is one rectangle and not a ring
design = "designs/primitives/pmos_array_small.toml"
expect = "error"
says = ["no guard ring found in pmos_array_small"]
