* RC driven by a stepped source, for a transient paused and resumed
vstep step 0 pwl(0 0 1u 1 6.5u 1 6.51u 1 20u 1)
rstep step node 1k
cnode node 0 1p
.end
