ENA falling through an RC edge of 1 ms from the running state

.param tau=1m falling=1
.include ena_edge.inc
