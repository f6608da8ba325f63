* Stand-in with C1 1 % below C2, wiring resistance and stray capacitance
.subckt capacitors_large top1 bottom1 top2 bottom2 vss
C1 top1 bottom1 792f
Rtop2 top2 plate2 20
C2 plate2 bottom2 800f
Ctop2 top2 vss 60f
Cbottom2 bottom2 vss 150f
Ccross top2 bottom1 4f
.ends capacitors_large
