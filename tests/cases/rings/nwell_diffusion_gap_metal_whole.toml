# One grid step of diffusion cut from the bottom band of the small n-well ring, with the
# Metal1 over it left whole. The Metal1 loop is judged only where it lies on diffusion, so it
# is reported open too.
design = "designs/primitives/ring_nwell_small.toml"
expect = "open"
miss = "Metal1 is judged only over the ring's diffusion, so a gap in the diffusion alone reads as open Metal1"
rings = 1
says = ["diffusion open, Metal1 closed", "check-rings: ring_nwell_small: 1 of 1 rings open"]

[[cut]]
layers = ["Activ.drawing"]
side = "bottom"
at = 3.0
width = 0.005
