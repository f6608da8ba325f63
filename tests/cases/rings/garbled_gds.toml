# A file of text, not GDS records
gds = "tests/cases/rings/garbled.gds"
expect = "error"
says = ["garbled.gds is not a readable GDS"]
