# A GDS file that does not exist
gds = "tests/cases/rings/absent.gds"
expect = "error"
says = ["cannot read", "absent.gds"]
