# A MOS array, whose body tie is one rectangle and not a ring
design = "designs/primitives/nmos_array_small.toml"
expect = "error"
says = ["no guard ring found in nmos_array_small"]
