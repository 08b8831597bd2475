ENA rising through an RC edge of 1 ms from standby

.param tau=1m falling=0
.include ena_edge.inc
