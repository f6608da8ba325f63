* Stand-in with C1 1 % above C2, wiring resistance and stray capacitance
.subckt capacitors_large top1 bottom1 top2 bottom2 vss
Rtop1 top1 plate1 20
C1 plate1 bottom1 808f
C2 top2 bottom2 800f
Ctop1 top1 vss 60f
Cbottom1 bottom1 vss 150f
Ccross top1 bottom2 4f
.ends capacitors_large
