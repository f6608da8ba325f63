The quick brown fox
jumps over 12 lazy dogs; .subckt? no.
