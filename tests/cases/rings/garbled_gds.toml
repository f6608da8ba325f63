# A file of text, not GDS records, written as garbled_gds.gds
bytes = "This file holds a line of text and no GDSII stream records.\n"
expect = "error"
says = ["garbled_gds.gds is not a readable GDS"]
