* Stand-in of eight 100 fF units against four
.subckt capacitors_large top1 bottom1 top2 bottom2 vss
C1 top1 bottom1 800f
C2 top2 bottom2 400f
.ends capacitors_large
