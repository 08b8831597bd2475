ENA falling through an RC edge of 100 us from the running state

.param tau=100u falling=1
.include ena_edge.inc
